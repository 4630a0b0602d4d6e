v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -50 100 -50 {}
L 4 100 -50 100 50 {}
L 4 100 50 -100 50 {}
L 4 -100 50 -100 -50 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=pre_n dir=in}
L 4 -120 -20 -100 -20 {}
T {pre_n} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=park dir=in}
L 4 -120 20 -100 20 {}
T {park} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=rbl dir=inout}
L 4 100 -20 120 -20 {}
T {rbl} 95 -26 0 1 0.2 0.2 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=vdd dir=inout}
L 4 -40 -70 -40 -50 {}
T {vdd} -48 -46 0 0 0.2 0.2 {}
B 5 -42.5 67.5 -37.5 72.5 {name=vss dir=inout}
L 4 -40 50 -40 70 {}
T {vss} -48 34 0 0 0.2 0.2 {}
T {@symname} -60 -8 0 0 0.3 0.3 {}
T {@name} 110 -70 0 0 0.2 0.2 {}
T {========================================================
precharge.sym  Read bitline precharge and park
========================================================} -100 -140 0 0 0.2 0.2 {hide=true}
