v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
coltiming.sch  Shared column delays
========================================================} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -235 0 0 {name=p1 lab=le}
C {devices/ipin.sym} 0 -210 0 0 {name=p2 lab=park}
C {devices/ipin.sym} 0 -185 0 0 {name=p3 lab=wen}
C {devices/opin.sym} 0 -160 0 0 {name=p4 lab=pre_dly}
C {devices/opin.sym} 0 -135 0 0 {name=p5 lab=park_dly}
C {devices/opin.sym} 0 -110 0 0 {name=p6 lab=wen_dly}
C {devices/iopin.sym} 0 -85 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p8 lab=vss}
T {Precharge delay} 0 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 90 0 0 {name=M1
L=0.3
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
C {devices/lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 90 0 0 {name=l2 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 20 120 0 1 {name=l3 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} 20 90 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} -50 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l6 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 20 290 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=vss}
T {short: fast re-arm} -50 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 90 0 0 {name=M3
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 280 60 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 90 0 0 {name=l10 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} 280 120 0 1 {name=l11 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 280 90 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {short, hvt: fast re-arm, off in standby} 210 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=M4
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
C {devices/lab_pin.sym} 280 230 0 1 {name=l13 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 240 260 0 0 {name=l14 sig_type=std_logic lab=pre_delay_1}
C {devices/lab_pin.sym} 280 290 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 210 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 90 0 0 {name=M29
L=0.38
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
C {devices/lab_pin.sym} 540 60 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 90 0 0 {name=l114 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 540 120 0 1 {name=l115 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 540 90 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {long: turn-on 100 ps past rwl at ff} 470 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=M30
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
C {devices/lab_pin.sym} 540 230 0 1 {name=l117 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 500 260 0 0 {name=l118 sig_type=std_logic lab=pre_delay_2}
C {devices/lab_pin.sym} 540 290 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 260 0 1 {name=l120 sig_type=std_logic lab=vss}
T {short: fast re-arm} 470 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 90 0 0 {name=M31
L=0.15
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 60 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 90 0 0 {name=l122 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 800 120 0 1 {name=l123 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 800 90 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {short, hvt: fast re-arm, off in standby} 730 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=M32
L=0.38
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
C {devices/lab_pin.sym} 800 230 0 1 {name=l125 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 760 260 0 0 {name=l126 sig_type=std_logic lab=pre_delay_3}
C {devices/lab_pin.sym} 800 290 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 260 0 1 {name=l128 sig_type=std_logic lab=vss}
T {long: turn-on 100 ps past rwl at ff} 730 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 90 0 0 {name=M5
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l18 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l19 sig_type=std_logic lab=pre_delay_5}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {taper} 990 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=M6
L=0.25
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l21 sig_type=std_logic lab=pre_delay_5}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l22 sig_type=std_logic lab=pre_delay_4}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {taper; long: off in standby} 990 302 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 90 0 0 {name=M7
L=0.25
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 90 0 0 {name=l26 sig_type=std_logic lab=pre_delay_5}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l27 sig_type=std_logic lab=pre_dly}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {drives 32 columns and wire; long: off in standby} 1250 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=M8
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l29 sig_type=std_logic lab=pre_dly}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l30 sig_type=std_logic lab=pre_delay_5}
C {devices/lab_pin.sym} 1320 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drives 32 columns and wire} 1250 302 0 0 0.2 0.2 {}
T {Park delay} 0 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 730 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 700 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 730 0 0 {name=l34 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 760 0 1 {name=l35 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} -50 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M10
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l37 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 930 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=l40 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} -50 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 730 0 0 {name=M11
L=0.3
W=0.6
nf=1
mult=1
ad=0.174
pd=1.78
as=0.174
ps=1.78
nrd=0.4833 nrs=0.4833
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 700 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 730 0 0 {name=l42 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} 280 760 0 1 {name=l43 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 280 730 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 210 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 900 0 0 {name=M12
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
C {devices/lab_pin.sym} 280 870 0 1 {name=l45 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 240 900 0 0 {name=l46 sig_type=std_logic lab=park_delay_1}
C {devices/lab_pin.sym} 280 930 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 900 0 1 {name=l48 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 210 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 730 0 0 {name=M13
L=0.25
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 700 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 730 0 0 {name=l50 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 540 760 0 1 {name=l51 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 540 730 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {long: off in standby} 470 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M14
L=0.15
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 870 0 1 {name=l53 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 500 900 0 0 {name=l54 sig_type=std_logic lab=park_delay_2}
C {devices/lab_pin.sym} 540 930 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 900 0 1 {name=l56 sig_type=std_logic lab=vss}
T {taper} 470 942 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 730 0 0 {name=M15
L=0.15
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 700 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 730 0 0 {name=l58 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 800 760 0 1 {name=l59 sig_type=std_logic lab=park_dly}
C {devices/lab_pin.sym} 800 730 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {drives 32 columns and wire} 730 772 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 900 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 870 0 1 {name=l61 sig_type=std_logic lab=park_dly}
C {devices/lab_pin.sym} 760 900 0 0 {name=l62 sig_type=std_logic lab=park_delay_3}
C {devices/lab_pin.sym} 800 930 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {drives 32 columns and wire} 730 942 0 0 0.2 0.2 {}
T {Release delay} 0 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1370 0 0 {name=M17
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
C {devices/lab_pin.sym} 20 1340 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1370 0 0 {name=l66 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l67 sig_type=std_logic lab=wen_delay_1}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} -50 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M18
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
C {devices/lab_pin.sym} 20 1510 0 1 {name=l69 sig_type=std_logic lab=wen_delay_1}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l70 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l72 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} -50 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1370 0 0 {name=M19
L=0.3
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
C {devices/lab_pin.sym} 280 1340 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 1370 0 0 {name=l74 sig_type=std_logic lab=wen_delay_1}
C {devices/lab_pin.sym} 280 1400 0 1 {name=l75 sig_type=std_logic lab=wen_delay_2}
C {devices/lab_pin.sym} 280 1370 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 210 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1540 0 0 {name=M20
L=0.3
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
C {devices/lab_pin.sym} 280 1510 0 1 {name=l77 sig_type=std_logic lab=wen_delay_2}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l78 sig_type=std_logic lab=wen_delay_1}
C {devices/lab_pin.sym} 280 1570 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1540 0 1 {name=l80 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 210 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1370 0 0 {name=M33
L=0.3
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
C {devices/lab_pin.sym} 540 1340 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l130 sig_type=std_logic lab=wen_delay_2}
C {devices/lab_pin.sym} 540 1400 0 1 {name=l131 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 540 1370 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 470 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=M34
L=0.3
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
C {devices/lab_pin.sym} 540 1510 0 1 {name=l133 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l134 sig_type=std_logic lab=wen_delay_2}
C {devices/lab_pin.sym} 540 1570 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1540 0 1 {name=l136 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 470 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1370 0 0 {name=M35
L=0.3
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
C {devices/lab_pin.sym} 800 1340 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 1370 0 0 {name=l138 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 800 1400 0 1 {name=l139 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 800 1370 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 730 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1540 0 0 {name=M36
L=0.3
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
C {devices/lab_pin.sym} 800 1510 0 1 {name=l141 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l142 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 800 1570 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1540 0 1 {name=l144 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 730 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1370 0 0 {name=M21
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
C {devices/lab_pin.sym} 1060 1340 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l82 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 1060 1400 0 1 {name=l83 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 990 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=M22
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
C {devices/lab_pin.sym} 1060 1510 0 1 {name=l85 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l86 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1540 0 1 {name=l88 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 990 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1370 0 0 {name=M23
L=0.3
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
C {devices/lab_pin.sym} 1320 1340 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 1370 0 0 {name=l90 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l91 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 1250 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1540 0 0 {name=M24
L=0.3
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
C {devices/lab_pin.sym} 1320 1510 0 1 {name=l93 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l94 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1540 0 1 {name=l96 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 1250 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1370 0 0 {name=M25
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1340 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 1370 0 0 {name=l98 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l99 sig_type=std_logic lab=wen_delay_7}
C {devices/lab_pin.sym} 1580 1370 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 1510 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1540 0 0 {name=M26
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
C {devices/lab_pin.sym} 1580 1510 0 1 {name=l101 sig_type=std_logic lab=wen_delay_7}
C {devices/lab_pin.sym} 1540 1540 0 0 {name=l102 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1580 1570 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1540 0 1 {name=l104 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 1510 1582 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1370 0 0 {name=M27
L=0.25
W=8
nf=1
mult=1
ad=2.32
pd=16.58
as=2.32
ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1340 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 1370 0 0 {name=l106 sig_type=std_logic lab=wen_delay_7}
C {devices/lab_pin.sym} 1840 1400 0 1 {name=l107 sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 1840 1370 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 1770 1412 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1540 0 0 {name=M28
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 1510 0 1 {name=l109 sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 1800 1540 0 0 {name=l110 sig_type=std_logic lab=wen_delay_7}
C {devices/lab_pin.sym} 1840 1570 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1540 0 1 {name=l112 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 1770 1582 0 0 0.2 0.2 {}
