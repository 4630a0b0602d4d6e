v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
wrdrv.sch  Write driver with data latch
========================================================} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -210 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 0 -185 0 0 {name=p2 lab=wen}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=wen_dly}
C {devices/iopin.sym} 0 -135 0 0 {name=p4 lab=wbl}
C {devices/iopin.sym} 0 -110 0 0 {name=p5 lab=wblb}
C {devices/iopin.sym} 0 -85 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=vss}
T {Hold} 0 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=hold_nor}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {series pair, long: off in standby} -50 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=hold_nor}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {series pair, long: off in standby} -50 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fast start of drive} -50 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 400 0 0 {name=M4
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
C {devices/lab_pin.sym} 280 370 0 1 {name=l13 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 240 400 0 0 {name=l14 sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 280 430 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum} 210 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M5
L=0.25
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
C {devices/lab_pin.sym} 540 30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l18 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 540 90 0 1 {name=l19 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 540 60 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives stack gates; long: off in standby} 470 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=M6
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l21 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 500 230 0 0 {name=l22 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 540 260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives stack gates} 470 272 0 0 0.2 0.2 {}
T {Data latch, transparent while wen_dly is low} 0 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M7
L=0.25
W=1.0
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 730 0 1 {name=l27 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} 20 700 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {long: data dependent in standby; wide: flips the latch within 0.3 ns at ss} -50 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 870 0 0 {name=M8
L=0.25
W=1.0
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
C {devices/lab_pin.sym} 20 840 0 1 {name=l29 sig_type=std_logic lab=latch_in_p}
C {devices/lab_pin.sym} -20 870 0 0 {name=l30 sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 20 900 0 1 {name=l31 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 20 870 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {long: data dependent in standby; wide, as M7} -50 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l33 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l34 sig_type=std_logic lab=wen_dly_n}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l35 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l36 sig_type=std_logic lab=vss}
T {as wide as M7 in strength} -50 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1210 0 0 {name=M10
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
C {devices/lab_pin.sym} 20 1180 0 1 {name=l37 sig_type=std_logic lab=latch_in_n}
C {devices/lab_pin.sym} -20 1210 0 0 {name=l38 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l40 sig_type=std_logic lab=vss}
T {as wide as M7 in strength} -50 1252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M11
L=0.25
W=1.0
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
C {devices/lab_pin.sym} 280 670 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l42 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 280 730 0 1 {name=l43 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 280 700 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {long: data dependent in standby; wide: drives the 3 um stack gate} 210 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 870 0 0 {name=M12
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 840 0 1 {name=l45 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 240 870 0 0 {name=l46 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 280 900 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 870 0 1 {name=l48 sig_type=std_logic lab=vss}
T {drives the 3 um stack gate} 210 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=M13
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
C {devices/lab_pin.sym} 540 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 700 0 0 {name=l50 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 540 730 0 1 {name=l51 sig_type=std_logic lab=latch_fb_p}
C {devices/lab_pin.sym} 540 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 470 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 870 0 0 {name=M14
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
C {devices/lab_pin.sym} 540 840 0 1 {name=l53 sig_type=std_logic lab=latch_fb_p}
C {devices/lab_pin.sym} 500 870 0 0 {name=l54 sig_type=std_logic lab=wen_dly_n}
C {devices/lab_pin.sym} 540 900 0 1 {name=l55 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 540 870 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 470 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M15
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
C {devices/lab_pin.sym} 540 1010 0 1 {name=l57 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l58 sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 540 1070 0 1 {name=l59 sig_type=std_logic lab=latch_fb_n}
C {devices/lab_pin.sym} 540 1040 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum} 470 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1210 0 0 {name=M16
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
C {devices/lab_pin.sym} 540 1180 0 1 {name=l61 sig_type=std_logic lab=latch_fb_n}
C {devices/lab_pin.sym} 500 1210 0 0 {name=l62 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 540 1240 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1210 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum} 470 1252 0 0 0.2 0.2 {}
T {Bitline drivers} 780 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=M17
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
C {devices/lab_pin.sym} 800 1010 0 1 {name=l65 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l66 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l67 sig_type=std_logic lab=wbl_stack}
C {devices/lab_pin.sym} 800 1040 0 1 {name=l68 sig_type=std_logic lab=vss}
T {late input on top; stack pulls 60 fF line} 730 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1210 0 0 {name=M18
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
C {devices/lab_pin.sym} 800 1180 0 1 {name=l69 sig_type=std_logic lab=wbl_stack}
C {devices/lab_pin.sym} 760 1210 0 0 {name=l70 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 800 1240 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 1210 0 1 {name=l72 sig_type=std_logic lab=vss}
T {stack pulls 60 fF line} 730 1252 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1040 0 0 {name=M19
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
C {devices/lab_pin.sym} 1060 1010 0 1 {name=l73 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l75 sig_type=std_logic lab=wblb_stack}
C {devices/lab_pin.sym} 1060 1040 0 1 {name=l76 sig_type=std_logic lab=vss}
T {late input on top; stack pulls 60 fF line} 990 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1210 0 0 {name=M20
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
C {devices/lab_pin.sym} 1060 1180 0 1 {name=l77 sig_type=std_logic lab=wblb_stack}
C {devices/lab_pin.sym} 1020 1210 0 0 {name=l78 sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1060 1240 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 1210 0 1 {name=l80 sig_type=std_logic lab=vss}
T {stack pulls 60 fF line} 990 1252 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 700 0 0 {name=M21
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
C {devices/lab_pin.sym} 800 670 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 700 0 0 {name=l82 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 730 0 1 {name=l83 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 800 700 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {restores line after release} 730 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=M22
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
C {devices/lab_pin.sym} 1060 670 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l86 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1060 730 0 1 {name=l87 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {restores line after release} 990 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 870 0 0 {name=M23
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
C {devices/lab_pin.sym} 800 840 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 870 0 0 {name=l90 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 800 900 0 1 {name=l91 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 800 870 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {keeps undriven line high} 730 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 870 0 0 {name=M24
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
C {devices/lab_pin.sym} 1060 840 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l94 sig_type=std_logic lab=wbl}
C {devices/lab_pin.sym} 1060 900 0 1 {name=l95 sig_type=std_logic lab=wblb}
C {devices/lab_pin.sym} 1060 870 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {keeps undriven line high} 990 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=M25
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 1010 0 1 {name=lM25d sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 1040 0 0 {name=lM25g sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 280 1070 0 1 {name=lM25s sig_type=std_logic lab=wen_dly_n}
C {devices/lab_pin.sym} 280 1040 0 1 {name=lM25b sig_type=std_logic lab=vdd}
T {minimum: on in standby; inverts wen_dly for the latch} 210 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1210 0 0 {name=M26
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
C {devices/lab_pin.sym} 280 1180 0 1 {name=lM26d sig_type=std_logic lab=wen_dly_n}
C {devices/lab_pin.sym} 240 1210 0 0 {name=lM26g sig_type=std_logic lab=wen_dly}
C {devices/lab_pin.sym} 280 1240 0 1 {name=lM26s sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1210 0 1 {name=lM26b sig_type=std_logic lab=vss}
T {minimum} 210 1252 0 0 0.2 0.2 {}
