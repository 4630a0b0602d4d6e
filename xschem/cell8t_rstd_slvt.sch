v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* cell8t_rstd_slvt.sch  8T bitcell, standard read stack, lvt storage
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -300 0 0 {name=p1 lab=wwl}
C {devices/ipin.sym} 40 -270 0 0 {name=p2 lab=rwl}
C {devices/iopin.sym} 40 -240 0 0 {name=p3 lab=wbl}
C {devices/iopin.sym} 40 -210 0 0 {name=p4 lab=wblb}
C {devices/iopin.sym} 40 -180 0 0 {name=p5 lab=rbl}
C {devices/iopin.sym} 40 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPL
L=0.3
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l4 lab=vdd}
T {long pull-up: low leakage, easy write} 260 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPR
L=0.3
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l7 lab=qb}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l8 lab=vdd}
T {long pull-up: low leakage, easy write} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -160 0 0 {name=MNL
L=0.15
W=0.84
nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -190 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l12 lab=vss}
T {2x read stack: cell ratio} 260 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -160 0 0 {name=MNR
L=0.15
W=0.84
nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l16 lab=vss}
T {2x read stack: cell ratio} 560 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -20 0 0 {name=MWL
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l17 lab=wbl}
C {devices/lab_pin.sym} 180 -20 0 0 {name=l18 lab=wwl}
C {devices/lab_pin.sym} 220 10 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l20 lab=vss}
T {minimum write access: density} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -20 0 0 {name=MWR
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l21 lab=wblb}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l22 lab=wwl}
C {devices/lab_pin.sym} 520 10 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l24 lab=vss}
T {minimum write access: density} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=MRA
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l25 lab=rbl}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l26 lab=rwl}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l27 lab=stack}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l28 lab=vss}
T {minimum read access: density} 860 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -20 0 0 {name=MRD
L=0.15
W=0.42
nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0 nrs=0 sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l29 lab=stack}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l30 lab=q}
C {devices/lab_pin.sym} 820 10 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l32 lab=vss}
T {minimum read driver: density} 860 -60 0 0 0.2 0.2 {}
