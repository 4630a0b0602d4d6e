v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cell8t_rstd_slvt.sym  8T bitcell symbol, standard read stack, lvt storage
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
T {@symname} -55 -100 0 0 0.2 0.2 {}
T {@name} -55 85 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=wwl dir=in}
L 4 -80 -60 -60 -60 {}
T {wwl} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rwl dir=in}
L 4 -80 -20 -60 -20 {}
T {rwl} -55 -24 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=wbl dir=inout}
L 4 60 -40 80 -40 {}
T {wbl} 55 -44 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=wblb dir=inout}
L 4 60 0 80 0 {}
T {wblb} 55 -4 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=rbl dir=inout}
L 4 60 40 80 40 {}
T {rbl} 55 36 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 56 0 0 0.15 0.15 {}
