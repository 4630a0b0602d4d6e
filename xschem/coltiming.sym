v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 100 -70 100 70 {}
L 4 100 70 -100 70 {}
L 4 -100 70 -100 -70 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=le dir=in}
L 4 -120 -40 -100 -40 {}
T {le} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=park dir=in}
L 4 -120 0 -100 0 {}
T {park} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=wen dir=in}
L 4 -120 40 -100 40 {}
T {wen} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=pre_dly dir=out}
L 4 100 -40 120 -40 {}
T {pre_dly} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=park_dly dir=out}
L 4 100 0 120 0 {}
T {park_dly} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=wen_dly dir=out}
L 4 100 40 120 40 {}
T {wen_dly} 95 34 0 1 0.2 0.2 {}
B 5 -42.5 -92.5 -37.5 -87.5 {name=vdd dir=inout}
L 4 -40 -90 -40 -70 {}
T {vdd} -48 -66 0 0 0.2 0.2 {}
B 5 -42.5 87.5 -37.5 92.5 {name=vss dir=inout}
L 4 -40 70 -40 90 {}
T {vss} -48 54 0 0 0.2 0.2 {}
T {@symname} -60 -8 0 0 0.3 0.3 {}
T {@name} 110 -90 0 0 0.2 0.2 {}
T {========================================================
coltiming.sym  Shared column delays
========================================================} -100 -160 0 0 0.2 0.2 {hide=true}
