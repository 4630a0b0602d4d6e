v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
wrdrv.sch  Write driver with data latch
========================================================} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 0 -155 0 0 {name=p2 lab=wen}
C {devices/iopin.sym} 0 -130 0 0 {name=p3 lab=wbl}
C {devices/iopin.sym} 0 -105 0 0 {name=p4 lab=wblb}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -55 0 0 {name=p6 lab=vss}
T {hold stays high until the delayed wen falls, after the write
wordline. Drive, latch and bitline pull-ups all follow hold.} 400 -150 0 0 0.25 0.25 {}
T {Release delay} 0 -30 0 0 0.4 0.4 {}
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
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=wen_delay_1}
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=wen_delay_1}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=wen}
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
C {devices/lab_pin.sym} 240 60 0 0 {name=l10 sig_type=std_logic lab=wen_delay_1}
C {devices/lab_pin.sym} 280 90 0 1 {name=l11 sig_type=std_logic lab=wen_delay_2}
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
C {devices/lab_pin.sym} 280 200 0 1 {name=l13 sig_type=std_logic lab=wen_delay_2}
C {devices/lab_pin.sym} 240 230 0 0 {name=l14 sig_type=std_logic lab=wen_delay_1}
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
C {devices/lab_pin.sym} 500 60 0 0 {name=l18 sig_type=std_logic lab=wen_delay_2}
C {devices/lab_pin.sym} 540 90 0 1 {name=l19 sig_type=std_logic lab=wen_delay_3}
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l21 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 500 230 0 0 {name=l22 sig_type=std_logic lab=wen_delay_2}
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
C {devices/lab_pin.sym} 760 60 0 0 {name=l26 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 800 90 0 1 {name=l27 sig_type=std_logic lab=wen_delay_4}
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
C {devices/lab_pin.sym} 800 200 0 1 {name=l29 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 760 230 0 0 {name=l30 sig_type=std_logic lab=wen_delay_3}
C {devices/lab_pin.sym} 800 260 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 230 0 1 {name=l32 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 730 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M9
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l34 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l35 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 990 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 230 0 0 {name=M10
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
C {devices/lab_pin.sym} 1060 200 0 1 {name=l37 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l38 sig_type=std_logic lab=wen_delay_4}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l40 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 990 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 60 0 0 {name=M11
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
C {devices/lab_pin.sym} 1320 30 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l42 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1320 90 0 1 {name=l43 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1320 60 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {delay stage: tracks row path} 1250 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 230 0 0 {name=M12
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
C {devices/lab_pin.sym} 1320 200 0 1 {name=l45 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l46 sig_type=std_logic lab=wen_delay_5}
C {devices/lab_pin.sym} 1320 260 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l48 sig_type=std_logic lab=vss}
T {delay stage: tracks row path} 1250 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=M13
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
C {devices/lab_pin.sym} 1580 30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l50 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l51 sig_type=std_logic lab=hold_nor}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {series pair, long: off in standby} 1510 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 230 0 0 {name=M14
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
C {devices/lab_pin.sym} 1580 200 0 1 {name=l53 sig_type=std_logic lab=hold_nor}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l54 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l55 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {series pair, long: off in standby} 1510 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=M15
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
C {devices/lab_pin.sym} 1580 370 0 1 {name=l57 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l58 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {fast start of drive} 1510 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=M16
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
C {devices/lab_pin.sym} 1840 370 0 1 {name=l61 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1800 400 0 0 {name=l62 sig_type=std_logic lab=wen_delay_6}
C {devices/lab_pin.sym} 1840 430 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum} 1770 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 60 0 0 {name=M17
L=0.25
W=1.5
nf=1
mult=1
ad=0.435
pd=3.58
as=0.435
ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 60 0 0 {name=l66 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2100 90 0 1 {name=l67 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2100 60 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {drives pull-up gates; long: off in standby} 2030 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 230 0 0 {name=M18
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
C {devices/lab_pin.sym} 2100 200 0 1 {name=l69 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2060 230 0 0 {name=l70 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2100 260 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l72 sig_type=std_logic lab=vss}
T {drives pull-up gates} 2030 272 0 0 0.2 0.2 {}
T {Data latch} 0 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M19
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l74 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 730 0 1 {name=l75 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 20 700 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} -50 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 870 0 0 {name=M20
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
C {devices/lab_pin.sym} 20 840 0 1 {name=l77 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} -20 870 0 0 {name=l78 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 900 0 1 {name=l79 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 20 870 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} -50 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M21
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l83 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=vss}
T {minimum} -50 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1210 0 0 {name=M22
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
C {devices/lab_pin.sym} 20 1180 0 1 {name=l85 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} -20 1210 0 0 {name=l86 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l88 sig_type=std_logic lab=vss}
T {minimum} -50 1252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M23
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
C {devices/lab_pin.sym} 280 670 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l90 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 280 730 0 1 {name=l91 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 280 700 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 210 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 870 0 0 {name=M24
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
C {devices/lab_pin.sym} 280 840 0 1 {name=l93 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 240 870 0 0 {name=l94 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 280 900 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 870 0 1 {name=l96 sig_type=std_logic lab=vss}
T {minimum} 210 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=M25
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
C {devices/lab_pin.sym} 540 670 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 700 0 0 {name=l98 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 540 730 0 1 {name=l99 sig_type=std_logic lab=latch_fb_p}
C {devices/lab_pin.sym} 540 700 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 470 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 870 0 0 {name=M26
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
C {devices/lab_pin.sym} 540 840 0 1 {name=l101 sig_type=std_logic lab=latch_fb_p}
C {devices/lab_pin.sym} 500 870 0 0 {name=l102 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 540 900 0 1 {name=l103 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 540 870 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 470 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M27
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l105 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l106 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l107 sig_type=std_logic lab=latch_fb_n}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {minimum} 470 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1210 0 0 {name=M28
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
C {devices/lab_pin.sym} 540 1180 0 1 {name=l109 sig_type=std_logic lab=latch_fb_n}
C {devices/lab_pin.sym} 500 1210 0 0 {name=l110 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l112 sig_type=std_logic lab=vss}
T {minimum} 470 1252 0 0 0.2 0.2 {}
T {Drive select} 1040 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=M29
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l114 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l115 sig_type=std_logic lab=pull_wbl_p}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {drive start; long: off in standby} 990 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 870 0 0 {name=M30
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 840 0 1 {name=l117 sig_type=std_logic lab=pull_wbl_p}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l118 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l119 sig_type=std_logic lab=pull_wbl}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {drive start; long: off in standby} 990 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M31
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
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l121 sig_type=std_logic lab=pull_wbl}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l122 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l124 sig_type=std_logic lab=vss}
T {fast release} 990 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1040 0 0 {name=M32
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
C {devices/lab_pin.sym} 1320 1010 0 1 {name=l125 sig_type=std_logic lab=pull_wbl}
C {devices/lab_pin.sym} 1280 1040 0 0 {name=l126 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1320 1070 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1040 0 1 {name=l128 sig_type=std_logic lab=vss}
T {minimum} 1250 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=M33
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l130 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1580 730 0 1 {name=l131 sig_type=std_logic lab=pull_wblb_p}
C {devices/lab_pin.sym} 1580 700 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {drive start; long: off in standby} 1510 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 870 0 0 {name=M34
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l133 sig_type=std_logic lab=pull_wblb_p}
C {devices/lab_pin.sym} 1540 870 0 0 {name=l134 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l135 sig_type=std_logic lab=pull_wblb}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {drive start; long: off in standby} 1510 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1040 0 0 {name=M35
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
C {devices/lab_pin.sym} 1580 1010 0 1 {name=l137 sig_type=std_logic lab=pull_wblb}
C {devices/lab_pin.sym} 1540 1040 0 0 {name=l138 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1580 1070 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l140 sig_type=std_logic lab=vss}
T {fast release} 1510 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1040 0 0 {name=M36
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
C {devices/lab_pin.sym} 1840 1010 0 1 {name=l141 sig_type=std_logic lab=pull_wblb}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l142 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1840 1070 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 1040 0 1 {name=l144 sig_type=std_logic lab=vss}
T {minimum} 1770 1082 0 0 0.2 0.2 {}
T {Bitline drivers} 2340 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1040 0 0 {name=M37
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 1010 0 1 {name=l145 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l146 sig_type=std_logic lab=pull_wbl}
C {devices/lab_pin.sym} 2360 1070 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 1040 0 1 {name=l148 sig_type=std_logic lab=vss}
T {pulls 60 fF line: write time at ss} 2290 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1040 0 0 {name=M38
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 1010 0 1 {name=l149 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 2580 1040 0 0 {name=l150 sig_type=std_logic lab=pull_wblb}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 1040 0 1 {name=l152 sig_type=std_logic lab=vss}
T {pulls 60 fF line: write time at ss} 2550 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 700 0 0 {name=M39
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 670 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l154 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2360 730 0 1 {name=l155 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 2360 700 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {restores line after release} 2290 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 700 0 0 {name=M40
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l158 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l159 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {restores line after release} 2550 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 870 0 0 {name=M41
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
C {devices/lab_pin.sym} 2360 840 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 870 0 0 {name=l162 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 2360 900 0 1 {name=l163 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 2360 870 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {keeps undriven line high} 2290 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 870 0 0 {name=M42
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
C {devices/lab_pin.sym} 2620 840 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 870 0 0 {name=l166 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 2620 900 0 1 {name=l167 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 2620 870 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {keeps undriven line high} 2550 912 0 0 0.2 0.2 {}
