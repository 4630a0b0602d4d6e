v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=a2 dir=in}
L 4 -100 -70 -80 -70 {}
T {a2} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=a1 dir=in}
L 4 -100 -50 -80 -50 {}
T {a1} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a0 dir=in}
L 4 -100 -30 -80 -30 {}
T {a0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rwlen dir=in}
L 4 -100 -10 -80 -10 {}
T {rwlen} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=wwlen dir=in}
L 4 -100 10 -80 10 {}
T {wwlen} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=p7 dir=out}
L 4 80 -70 100 -70 {}
T {p7} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=p6 dir=out}
L 4 80 -50 100 -50 {}
T {p6} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=p5 dir=out}
L 4 80 -30 100 -30 {}
T {p5} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=p4 dir=out}
L 4 80 -10 100 -10 {}
T {p4} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=p3 dir=out}
L 4 80 10 100 10 {}
T {p3} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=p2 dir=out}
L 4 80 30 100 30 {}
T {p2} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=p1 dir=out}
L 4 80 50 100 50 {}
T {p1} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=p0 dir=out}
L 4 80 70 100 70 {}
T {p0} 75 64 0 1 0.2 0.2 {}
B 5 -22.5 117.5 -17.5 122.5 {name=vdd dir=inout}
L 4 -20 100 -20 120 {}
T {vdd} -24 94 3 0 0.2 0.2 {}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
L 4 20 100 20 120 {}
T {vss} 16 94 3 0 0.2 0.2 {}
T {@symname} -70 -120 0 0 0.25 0.25 {}
T {@name} -70 125 0 0 0.2 0.2 {}
