v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
precharge.sch  Read bitline precharge and park
========================================================} -40 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -210 0 0 {name=p1 lab=pre_n}
C {devices/ipin.sym} 0 -185 0 0 {name=p2 lab=pre_dly}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=park}
C {devices/ipin.sym} 0 -135 0 0 {name=p4 lab=park_dly}
C {devices/iopin.sym} 0 -110 0 0 {name=p5 lab=rbl}
C {devices/iopin.sym} 0 -85 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p7 lab=vss}
T {Precharge turn-on gate} 0 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 60 0 0 {name=M1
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=pre_nor}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {last input after idle, at the output; hvt: off in standby} -50 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 230 0 0 {name=M2
L=0.15
W=2.5
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116 nrs=0.116
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 200 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 230 0 0 {name=l6 sig_type=std_logic lab=pre_dly}
C {devices/lab_pin.sym} 20 260 0 1 {name=l7 sig_type=std_logic lab=pre_nor}
C {devices/lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {last input after a read; on in standby} -50 272 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {fast turn-off path} -50 442 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 280 370 0 1 {name=l13 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 240 400 0 0 {name=l14 sig_type=std_logic lab=pre_dly}
C {devices/lab_pin.sym} 280 430 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum} 210 442 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 60 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 60 0 0 {name=l18 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 540 90 0 1 {name=l19 sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 540 60 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {fast turn-off of 3 um gate} 470 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 230 0 0 {name=M6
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 200 0 1 {name=l21 sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 500 230 0 0 {name=l22 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 540 260 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sets turn-on edge; long: off in standby} 470 272 0 0 0.2 0.2 {}
T {Precharge device} 780 -30 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 60 0 0 {name=M7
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 60 0 0 {name=l26 sig_type=std_logic lab=pre_gate}
C {devices/lab_pin.sym} 800 90 0 1 {name=l27 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 800 60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {charges 65.6 fF in time at ss; hvt: off in standby} 730 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 230 0 0 {name=M15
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 800 200 0 1 {name=l29 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 760 230 0 0 {name=l30 sig_type=std_logic lab=pre_on}
C {devices/lab_pin.sym} 800 260 0 1 {name=l31 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 800 230 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {half of M7: takes back its channel charge at turn-off} 730 272 0 0 0.2 0.2 {}
T {Park turn-on gate} 0 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M8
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 730 0 1 {name=l35 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 20 700 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {fast turn-off; long: off in standby} -50 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 700 0 0 {name=M9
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
C {devices/lab_pin.sym} 280 670 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 700 0 0 {name=l38 sig_type=std_logic lab=park_dly}
C {devices/lab_pin.sym} 280 730 0 1 {name=l39 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 280 700 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {long: off in standby} 210 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 870 0 0 {name=M10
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
C {devices/lab_pin.sym} 20 840 0 1 {name=l41 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} -20 870 0 0 {name=l42 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 20 900 0 1 {name=l43 sig_type=std_logic lab=park_stack}
C {devices/lab_pin.sym} 20 870 0 1 {name=l44 sig_type=std_logic lab=vss}
T {series pair} -50 912 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M11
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l45 sig_type=std_logic lab=park_stack}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l46 sig_type=std_logic lab=park_dly}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l48 sig_type=std_logic lab=vss}
T {series pair} -50 1082 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 700 0 0 {name=M12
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
C {devices/lab_pin.sym} 540 670 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 700 0 0 {name=l50 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 540 730 0 1 {name=l51 sig_type=std_logic lab=park_gate}
C {devices/lab_pin.sym} 540 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {on in standby} 470 742 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 870 0 0 {name=M13
L=0.25
W=1.26
nf=1
mult=1
ad=0.3654
pd=3.1
as=0.3654
ps=3.1
nrd=0.2302 nrs=0.2302
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 840 0 1 {name=l53 sig_type=std_logic lab=park_gate}
C {devices/lab_pin.sym} 500 870 0 0 {name=l54 sig_type=std_logic lab=park_nand}
C {devices/lab_pin.sym} 540 900 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 870 0 1 {name=l56 sig_type=std_logic lab=vss}
T {fast turn-off; long: off in standby} 470 912 0 0 0.2 0.2 {}
T {Park device} 780 610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 870 0 0 {name=M14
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
C {devices/lab_pin.sym} 800 840 0 1 {name=l57 sig_type=std_logic lab=rbl}
C {devices/lab_pin.sym} 760 870 0 0 {name=l58 sig_type=std_logic lab=park_gate}
C {devices/lab_pin.sym} 800 900 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 870 0 1 {name=l60 sig_type=std_logic lab=vss}
T {discharges rbl within a cycle} 730 912 0 0 0.2 0.2 {}
