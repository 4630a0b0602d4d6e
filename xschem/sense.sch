v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
sense.sch  Read bitline sense, latch and output
========================================================} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -180 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} 0 -155 0 0 {name=p2 lab=le}
C {devices/opin.sym} 0 -130 0 0 {name=p3 lab=dout}
C {devices/iopin.sym} 0 -105 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -80 0 0 {name=p5 lab=vss}
T {Skewed inverter} 0 -30 0 0 0.4 0.4 {}
T {The pull-up that sets the trip point is gated by le, not rbl.
An rbl-gated PMOS carries too little current above about 0.7 V
at ss 0 C to switch near 75% of supply.
M1 and M2 are kept short, where the trip is nearly the same
fraction of supply at ss 0 C and at ff 85 C. M1 is 0.2 long
rather than hvt: rbl sits high with le low between reads, and
an hvt M1 lifts the trip at fs 85 C to within 0.1 V of supply.} 150 -200 0 0 0.25 0.25 {}
T {Latch} 520 -30 0 0 0.4 0.4 {}
T {M7 sits at vdd so that latch_p must charge before latch_n
rises, which holds the old dout for a while after le opens.} 520 -110 0 0 0.25 0.25 {}
T {Output driver} 1560 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=M1
L=0.2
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=le_n}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=sensed}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sets trip with M2; on while le high} -50 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 230 0 0 {name=M2
L=0.18
W=1.71
nf=1
mult=1
ad=0.4959
pd=4
as=0.4959
ps=4
nrd=0.1696 nrs=0.1696
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=sensed}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sets trip with M1; 0.18 for standby} -50 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 60 0 0 {name=M3
L=0.18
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
C {devices/lab_pin.sym} 280 30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 60 0 0 {name=l10 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 280 90 0 1 {name=l11 sig_type=std_logic lab=sensed}
C {devices/lab_pin.sym} 280 60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {holds sensed while le low; hvt, 0.18 for idle} 210 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M4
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
C {devices/lab_pin.sym} 540 30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l14 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 540 90 0 1 {name=l15 sig_type=std_logic lab=le_n}
C {devices/lab_pin.sym} 540 60 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {on in standby} 470 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=M5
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
C {devices/lab_pin.sym} 540 200 0 1 {name=l17 sig_type=std_logic lab=le_n}
C {devices/lab_pin.sym} 500 230 0 0 {name=l18 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 540 260 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 230 0 1 {name=l20 sig_type=std_logic lab=vss}
T {minimum} 470 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 60 0 0 {name=M6
L=0.25
W=1.8
nf=1
mult=1
ad=0.522
pd=4.18
as=0.522
ps=4.18
nrd=0.1611 nrs=0.1611
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 1 {name=l21 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 760 60 0 0 {name=l22 sig_type=std_logic lab=sensed}
C {devices/lab_pin.sym} 800 90 0 1 {name=l23 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 800 60 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {read of 0 against output hold} 730 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 230 0 0 {name=M7
L=0.25
W=1.8
nf=1
mult=1
ad=0.522
pd=4.18
as=0.522
ps=4.18
nrd=0.1611 nrs=0.1611
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 200 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 230 0 0 {name=l26 sig_type=std_logic lab=le_n}
C {devices/lab_pin.sym} 800 260 0 1 {name=l27 sig_type=std_logic lab=latch_p}
C {devices/lab_pin.sym} 800 230 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 730 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 400 0 0 {name=M8
L=0.18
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
C {devices/lab_pin.sym} 800 370 0 1 {name=l29 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 760 400 0 0 {name=l30 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 800 430 0 1 {name=l31 sig_type=std_logic lab=latch_s}
C {devices/lab_pin.sym} 800 400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.18 for standby; le load} 730 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 570 0 0 {name=M9
L=0.15
W=1.4
nf=1
mult=1
ad=0.406
pd=3.38
as=0.406
ps=3.38
nrd=0.2071 nrs=0.2071
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 540 0 1 {name=l33 sig_type=std_logic lab=latch_s}
C {devices/lab_pin.sym} 760 570 0 0 {name=l34 sig_type=std_logic lab=sensed}
C {devices/lab_pin.sym} 800 600 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 570 0 1 {name=l36 sig_type=std_logic lab=vss}
T {read path: fast fall} 730 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 60 0 0 {name=M10
L=0.35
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
C {devices/lab_pin.sym} 1060 30 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l38 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1060 90 0 1 {name=l39 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1060 60 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {long: data dependent in standby} 990 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 230 0 0 {name=M11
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
C {devices/lab_pin.sym} 1060 200 0 1 {name=l41 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l42 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 1060 260 0 1 {name=l43 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1060 230 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {on in standby; le load} 990 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M12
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
C {devices/lab_pin.sym} 1060 370 0 1 {name=l45 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l46 sig_type=std_logic lab=le_n}
C {devices/lab_pin.sym} 1060 430 0 1 {name=l47 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum} 990 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 570 0 0 {name=M13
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
C {devices/lab_pin.sym} 1060 540 0 1 {name=l49 sig_type=std_logic lab=hold_s}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l50 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1060 600 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 570 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum} 990 612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 60 0 0 {name=M14
L=0.18
W=5
nf=1
mult=1
ad=1.45
pd=10.58
as=1.45
ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l54 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l55 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {hvt, 0.18: off in standby} 1510 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 230 0 0 {name=M15
L=0.18
W=0.7
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l57 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l58 sig_type=std_logic lab=latch_n}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l60 sig_type=std_logic lab=vss}
T {weak: output hold; 0.18 for standby} 1510 272 0 0 0.2 0.2 {}
