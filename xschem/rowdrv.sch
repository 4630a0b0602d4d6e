v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -1030 1760 -1030 {}
T {rowdrv.sch  One row of clocked domino wordline drivers} -30 -1020 0 0 0.5 0.5 {}
L 4 -40 -980 1760 -980 {}
C {devices/ipin.sym} -20 -900 0 0 {name=p1 lab=pa}
C {devices/ipin.sym} -20 -870 0 0 {name=p2 lab=pb}
C {devices/ipin.sym} -20 -840 0 0 {name=p3 lab=rwlen}
C {devices/ipin.sym} -20 -810 0 0 {name=p4 lab=wwlen}
C {devices/opin.sym} 1700 -780 0 0 {name=p5 lab=rwl}
C {devices/opin.sym} 1700 -750 0 0 {name=p6 lab=wwl}
C {devices/iopin.sym} -20 -720 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -20 -690 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -780 0 0 {name=Mrpre
L=0.15
W=0.8
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -810 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -750 2 0 {name=l2 sig_type=std_logic lab=rdyn}
C {devices/lab_pin.sym} 80 -780 0 0 {name=l3 sig_type=std_logic lab=rwlen}
C {devices/lab_pin.sym} 120 -780 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {precharge: sets the wordline fall} 170 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 -780 0 0 {name=Mrkeep
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 -810 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -750 2 0 {name=l6 sig_type=std_logic lab=rdyn}
C {devices/lab_pin.sym} 410 -780 0 0 {name=l7 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 450 -780 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {weak keeper: holds rdyn, loses to 3-stack} 500 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -600 0 0 {name=Mrfoot
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -630 2 0 {name=l9 sig_type=std_logic lab=rdyn}
C {devices/lab_pin.sym} 120 -570 2 0 {name=l10 sig_type=std_logic lab=rmid1}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l11 sig_type=std_logic lab=rwlen}
C {devices/lab_pin.sym} 120 -600 2 0 {name=l12 sig_type=std_logic lab=vss}
T {enable on top, last to arrive; 2 um like the stack} 170 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=Mra
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -510 2 0 {name=l13 sig_type=std_logic lab=rmid1}
C {devices/lab_pin.sym} 120 -450 2 0 {name=l14 sig_type=std_logic lab=rmid2}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l15 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 120 -480 2 0 {name=l16 sig_type=std_logic lab=vss}
T {2 um: discharges the 16 um driver gate; pa and pb load 8 rows} 170 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=Mrb
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -390 2 0 {name=l17 sig_type=std_logic lab=rmid2}
C {devices/lab_pin.sym} 120 -330 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 -360 2 0 {name=l20 sig_type=std_logic lab=vss}
T {2 um: discharges the 16 um driver gate; pa and pb load 8 rows} 170 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 430 -560 0 0 {name=Mrdrvp
L=0.25
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 -590 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -530 2 0 {name=l22 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 410 -560 0 0 {name=l23 sig_type=std_logic lab=rdyn}
C {devices/lab_pin.sym} 450 -560 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {16 um: 64.6 fF rwl in 0.28 ns at ss; L 0.25 for standby} 500 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 430 -400 0 0 {name=Mrdrvn
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 450 -430 2 0 {name=l25 sig_type=std_logic lab=rwl}
C {devices/lab_pin.sym} 450 -370 2 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 410 -400 0 0 {name=l27 sig_type=std_logic lab=rdyn}
C {devices/lab_pin.sym} 450 -400 2 0 {name=l28 sig_type=std_logic lab=vss}
T {2 um: pulls rwl low ahead of the precharge} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 950 -780 0 0 {name=Mwpre
L=0.15
W=0.8
nf=1
mult=1
ad=0.232
pd=2.18
as=0.232
ps=2.18
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 970 -810 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 970 -750 2 0 {name=l30 sig_type=std_logic lab=wdyn}
C {devices/lab_pin.sym} 930 -780 0 0 {name=l31 sig_type=std_logic lab=wwlen}
C {devices/lab_pin.sym} 970 -780 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {precharge: sets the wordline fall} 1020 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -780 0 0 {name=Mwkeep
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -810 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -750 2 0 {name=l34 sig_type=std_logic lab=wdyn}
C {devices/lab_pin.sym} 1260 -780 0 0 {name=l35 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 1300 -780 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {weak keeper: holds wdyn, loses to 3-stack} 1350 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -600 0 0 {name=Mwfoot
L=0.15
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 970 -630 2 0 {name=l37 sig_type=std_logic lab=wdyn}
C {devices/lab_pin.sym} 970 -570 2 0 {name=l38 sig_type=std_logic lab=wmid1}
C {devices/lab_pin.sym} 930 -600 0 0 {name=l39 sig_type=std_logic lab=wwlen}
C {devices/lab_pin.sym} 970 -600 2 0 {name=l40 sig_type=std_logic lab=vss}
T {enable on top: last input to arrive} 1020 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -480 0 0 {name=Mwa
L=0.15
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 970 -510 2 0 {name=l41 sig_type=std_logic lab=wmid1}
C {devices/lab_pin.sym} 970 -450 2 0 {name=l42 sig_type=std_logic lab=wmid2}
C {devices/lab_pin.sym} 930 -480 0 0 {name=l43 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 970 -480 2 0 {name=l44 sig_type=std_logic lab=vss}
T {1.2 um: pa and pb each load 8 rows} 1020 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -360 0 0 {name=Mwb
L=0.15
W=1.2
nf=1
mult=1
ad=0.348
pd=2.98
as=0.348
ps=2.98
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 970 -390 2 0 {name=l45 sig_type=std_logic lab=wmid2}
C {devices/lab_pin.sym} 970 -330 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -360 0 0 {name=l47 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 970 -360 2 0 {name=l48 sig_type=std_logic lab=vss}
T {1.2 um: pa and pb each load 8 rows} 1020 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -560 0 0 {name=Mwdrvp
L=0.25
W=7
nf=1
mult=1
ad=2.03
pd=14.58
as=2.03
ps=14.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -590 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -530 2 0 {name=l50 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 1260 -560 0 0 {name=l51 sig_type=std_logic lab=wdyn}
C {devices/lab_pin.sym} 1300 -560 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {L 0.25: off with vdd across in standby} 1350 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -400 0 0 {name=Mwdrvn
L=0.15
W=3.5
nf=1
mult=1
ad=1.015
pd=7.58
as=1.015
ps=7.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1300 -430 2 0 {name=l53 sig_type=std_logic lab=wwl}
C {devices/lab_pin.sym} 1300 -370 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l55 sig_type=std_logic lab=wdyn}
C {devices/lab_pin.sym} 1300 -400 2 0 {name=l56 sig_type=std_logic lab=vss}
T {pulls wwl low, sets the fall} 1350 -420 0 0 0.2 0.2 {}
