v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=clk dir=in}
L 4 -120 -100 -100 -100 {}
T {clk} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=read_q dir=in}
L 4 -120 -80 -100 -80 {}
T {read_q} -95 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=write_q dir=in}
L 4 -120 -60 -100 -60 {}
T {write_q} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=pre_n_in dir=in}
L 4 -120 -40 -100 -40 {}
T {pre_n_in} -95 -46 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=rwlen_g0 dir=out}
L 4 100 -100 120 -100 {}
T {rwlen_g0} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=rwlen_g1 dir=out}
L 4 100 -80 120 -80 {}
T {rwlen_g1} 95 -86 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=rwlen_g2 dir=out}
L 4 100 -60 120 -60 {}
T {rwlen_g2} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=rwlen_g3 dir=out}
L 4 100 -40 120 -40 {}
T {rwlen_g3} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=wwlen_g0 dir=out}
L 4 100 -20 120 -20 {}
T {wwlen_g0} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=wwlen_g1 dir=out}
L 4 100 0 120 0 {}
T {wwlen_g1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=wwlen_g2 dir=out}
L 4 100 20 120 20 {}
T {wwlen_g2} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=wwlen_g3 dir=out}
L 4 100 40 120 40 {}
T {wwlen_g3} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=le dir=out}
L 4 100 60 120 60 {}
T {le} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=wen dir=out}
L 4 100 80 120 80 {}
T {wen} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=pre_n dir=out}
L 4 100 100 120 100 {}
T {pre_n} 95 94 0 1 0.2 0.2 {}
B 5 -22.5 137.5 -17.5 142.5 {name=vdd dir=inout}
L 4 -20 120 -20 140 {}
T {vdd} -24 114 3 0 0.2 0.2 {}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
L 4 20 120 20 140 {}
T {vss} 16 114 3 0 0.2 0.2 {}
T {@symname} -90 -140 0 0 0.25 0.25 {}
T {@name} -90 145 0 0 0.2 0.2 {}
