v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 100 -90 100 90 {}
L 4 100 90 -100 90 {}
L 4 -100 90 -100 -90 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pre_n dir=in}
L 4 -120 -60 -100 -60 {}
T {pre_n} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pre_dly dir=in}
L 4 -120 -20 -100 -20 {}
T {pre_dly} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=park dir=in}
L 4 -120 20 -100 20 {}
T {park} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=park_dly dir=in}
L 4 -120 60 -100 60 {}
T {park_dly} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=rbl dir=inout}
L 4 100 0 120 0 {}
T {rbl} 95 -6 0 1 0.2 0.2 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=vdd dir=inout}
L 4 -40 -110 -40 -90 {}
T {vdd} -48 -86 0 0 0.2 0.2 {}
B 5 -42.5 107.5 -37.5 112.5 {name=vss dir=inout}
L 4 -40 90 -40 110 {}
T {vss} -48 74 0 0 0.2 0.2 {}
T {@symname} -60 -8 0 0 0.3 0.3 {}
T {@name} 110 -110 0 0 0.2 0.2 {}
T {========================================================
precharge.sym  Read bitline precharge and park
========================================================} -100 -180 0 0 0.2 0.2 {hide=true}
