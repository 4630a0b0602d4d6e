v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pa dir=in}
L 4 -100 -30 -80 -30 {}
T {pa} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pb dir=in}
L 4 -100 -10 -80 -10 {}
T {pb} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rwlen dir=in}
L 4 -100 10 -80 10 {}
T {rwlen} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=wwlen dir=in}
L 4 -100 30 -80 30 {}
T {wwlen} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=rwl dir=out}
L 4 80 -30 100 -30 {}
T {rwl} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=wwl dir=out}
L 4 80 -10 100 -10 {}
T {wwl} 75 -16 0 1 0.2 0.2 {}
B 5 -22.5 77.5 -17.5 82.5 {name=vdd dir=inout}
L 4 -20 60 -20 80 {}
T {vdd} -24 54 3 0 0.2 0.2 {}
B 5 17.5 77.5 22.5 82.5 {name=vss dir=inout}
L 4 20 60 20 80 {}
T {vss} 16 54 3 0 0.2 0.2 {}
T {@symname} -70 -80 0 0 0.25 0.25 {}
T {@name} -70 85 0 0 0.2 0.2 {}
