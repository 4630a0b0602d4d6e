v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
precharge.sch  Read bitline precharge and park
========================================================} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=pre_n}
C {devices/ipin.sym} 0 -155 0 0 {name=p2 lab=park}
C {devices/iopin.sym} 0 -130 0 0 {name=p3 lab=rbl}
C {devices/iopin.sym} 0 -105 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=vss}
T {Only the turn-on edges are delayed. A rising pre_n or falling
park turns its device off through two gates.} 400 -150 0 0 0.25 0.25 {}
T {Precharge turn-on delay} 0 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M1
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} -50 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=M2
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} -50 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 60 0 0 {name=M3
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 60 0 0 {name=l10 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} 280 90 0 1 {name=l11 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 280 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 210 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 230 0 0 {name=M4
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 200 0 1 {name=l13 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 240 230 0 0 {name=l14 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} 280 260 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 210 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M5
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l18 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 540 90 0 1 {name=l19 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 540 60 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 470 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=M6
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 200 0 1 {name=l21 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 500 230 0 0 {name=l22 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 540 260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 470 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 60 0 0 {name=M7
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 60 0 0 {name=l26 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 800 90 0 1 {name=l27 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 800 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 730 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 230 0 0 {name=M8
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 200 0 1 {name=l29 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 760 230 0 0 {name=l30 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 800 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 230 0 1 {name=l32 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 730 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M9
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l34 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l35 sig_type=std_logic lab=pre_nor}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {series pair, long: off in standby} 990 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 230 0 0 {name=M10
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 200 0 1 {name=l37 sig_type=std_logic lab=pre_nor}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l38 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l39 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {series pair, long: off in standby} 990 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l41 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l42 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {fast turn-off path} 990 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=M12
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l45 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l46 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum} 1250 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=M13
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l50 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l51 sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {fast turn-off of 5 um gate} 1510 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 230 0 0 {name=M14
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l53 sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l54 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sets turn-on edge} 1510 272 0 0 0.2 0.2 {}
T {Precharge device} 1820 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 60 0 0 {name=M15
L=0.25
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 30 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 60 0 0 {name=l58 sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 1840 90 0 1 {name=l59 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {charge 55 fF in time at ss; long: off in standby} 1770 102 0 0 0.2 0.2 {}
T {Park turn-on delay} 0 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M16
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l62 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 730 0 1 {name=l63 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} 20 700 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} -50 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=M17
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 840 0 1 {name=l65 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} -20 870 0 0 {name=l66 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 900 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 870 0 1 {name=l68 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} -50 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M18
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 670 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l70 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} 280 730 0 1 {name=l71 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 280 700 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 210 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 870 0 0 {name=M19
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 840 0 1 {name=l73 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 240 870 0 0 {name=l74 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} 280 900 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 870 0 1 {name=l76 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 210 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=M20
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 670 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 700 0 0 {name=l78 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 540 730 0 1 {name=l79 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 540 700 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 470 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 870 0 0 {name=M21
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 840 0 1 {name=l81 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 500 870 0 0 {name=l82 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 540 900 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 870 0 1 {name=l84 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 470 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 700 0 0 {name=M22
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 670 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 700 0 0 {name=l86 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 800 730 0 1 {name=l87 sig_type=std_logic lab=park_delay_4}
C {devices/lab_pin.sym} 800 700 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 730 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 870 0 0 {name=M23
L=0.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 840 0 1 {name=l89 sig_type=std_logic lab=park_delay_4}
C {devices/lab_pin.sym} 760 870 0 0 {name=l90 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 800 900 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 870 0 1 {name=l92 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 730 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=M24
L=0.25
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l94 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l95 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {fast turn-off; long: off in standby} 990 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M25
L=0.25
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l98 sig_type=std_logic lab=park_delay_4}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l99 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {long: off in standby} 1250 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 870 0 0 {name=M26
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l101 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l102 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l103 sig_type=std_logic lab=park_stack}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l104 sig_type=std_logic lab=vss}
T {series pair} 990 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M27
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l105 sig_type=std_logic lab=park_stack}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l106 sig_type=std_logic lab=park_delay_4}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {series pair} 990 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=M28
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l110 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l111 sig_type=std_logic lab=park_gate}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {on in standby} 1510 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 870 0 0 {name=M29
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l113 sig_type=std_logic lab=park_gate}
C {devices/lab_pin.sym} 1540 870 0 0 {name=l114 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l116 sig_type=std_logic lab=vss}
T {fast turn-off} 1510 912 0 0 0.2 0.2 {}
T {Park device} 1820 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 870 0 0 {name=M30
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 840 0 1 {name=l117 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 1800 870 0 0 {name=l118 sig_type=std_logic lab=park_gate}
C {devices/lab_pin.sym} 1840 900 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 870 0 1 {name=l120 sig_type=std_logic lab=vss}
T {discharges rbl within a cycle} 1770 912 0 0 0.2 0.2 {}
