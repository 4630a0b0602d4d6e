v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {========================================================
clkgate.sch  Clock gates of the array enables
========================================================} -40 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 0 -275 0 0 {name=p2 lab=read_q}
C {devices/ipin.sym} 0 -250 0 0 {name=p3 lab=write_q}
C {devices/ipin.sym} 0 -225 0 0 {name=p4 lab=pre_n_in}
C {devices/opin.sym} 0 -200 0 0 {name=p5 lab=rwlen_g0}
C {devices/opin.sym} 0 -175 0 0 {name=p6 lab=rwlen_g1}
C {devices/opin.sym} 0 -150 0 0 {name=p7 lab=rwlen_g2}
C {devices/opin.sym} 0 -125 0 0 {name=p8 lab=rwlen_g3}
C {devices/opin.sym} 0 -100 0 0 {name=p9 lab=wwlen_g0}
C {devices/opin.sym} 0 -75 0 0 {name=p10 lab=wwlen_g1}
C {devices/opin.sym} 0 -50 0 0 {name=p11 lab=wwlen_g2}
C {devices/opin.sym} 0 -25 0 0 {name=p12 lab=wwlen_g3}
C {devices/opin.sym} 0 0 0 0 {name=p13 lab=le}
C {devices/opin.sym} 0 25 0 0 {name=p14 lab=wen}
C {devices/opin.sym} 0 50 0 0 {name=p15 lab=pre_n}
C {devices/iopin.sym} 0 75 0 0 {name=p16 lab=vdd}
C {devices/iopin.sym} 0 100 0 0 {name=p17 lab=vss}
T {Read root} 0 100 0 0 0.4 0.4 {}
T {Read branches, rise delayed} 700 100 0 0 0.4 0.4 {}
T {Write root} 1400 100 0 0 0.4 0.4 {}
T {Write branches, rise delayed} 2100 100 0 0 0.4 0.4 {}
T {wen and le} 2800 100 0 0 0.4 0.4 {}
T {le and precharge} 3500 100 0 0 0.4 0.4 {}
T {Precharge off with the read root} 4200 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=Mrp_clk
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 220 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 280 2 0 {name=l2 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 250 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {4 um: restores rroot_n at the clock fall} 70 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mrp_q
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 390 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 2 0 {name=l6 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} -20 420 0 0 {name=l7 sig_type=std_logic lab=read_q}
C {devices/lab_pin.sym} 20 420 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {4 um: as the clock side} 70 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 590 0 0 {name=Mrn_clk
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 560 2 0 {name=l9 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 20 620 2 0 {name=l10 sig_type=std_logic lab=rroot_mid}
C {devices/lab_pin.sym} -20 590 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 590 2 0 {name=l12 sig_type=std_logic lab=vss}
T {clk on top, last to arrive; 6 um for 4 branches} 70 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 760 0 0 {name=Mrn_q
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 730 2 0 {name=l13 sig_type=std_logic lab=rroot_mid}
C {devices/lab_pin.sym} 20 790 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 760 0 0 {name=l15 sig_type=std_logic lab=read_q}
C {devices/lab_pin.sym} 20 760 2 0 {name=l16 sig_type=std_logic lab=vss}
T {6 um: series with the clock side} 70 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 250 0 0 {name=Mrd1_p
L=0.25
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 220 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 280 2 0 {name=l18 sig_type=std_logic lab=rdly_1}
C {devices/lab_pin.sym} 680 250 0 0 {name=l19 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 250 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {L 0.25: enables rise once the address has settled} 770 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=Mrd1_n
L=0.25
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 390 2 0 {name=l21 sig_type=std_logic lab=rdly_1}
C {devices/lab_pin.sym} 720 450 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 420 0 0 {name=l23 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 420 2 0 {name=l24 sig_type=std_logic lab=vss}
T {L 0.25: enables rise once the address has settled} 770 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 590 0 0 {name=Mrd2_p
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 560 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 620 2 0 {name=l26 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 680 590 0 0 {name=l27 sig_type=std_logic lab=rdly_1}
C {devices/lab_pin.sym} 720 590 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {4 um: restores rroot_d for the next access} 770 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=Mrd2_n
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 730 2 0 {name=l29 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 790 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 760 0 0 {name=l31 sig_type=std_logic lab=rdly_1}
C {devices/lab_pin.sym} 720 760 2 0 {name=l32 sig_type=std_logic lab=vss}
T {3 um: drives the four branch inputs} 770 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 930 0 0 {name=Mrb0_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 900 2 0 {name=l33 sig_type=std_logic lab=rwlen_b0}
C {devices/lab_pin.sym} 720 960 2 0 {name=l34 sig_type=std_logic lab=rwlen_g0}
C {devices/lab_pin.sym} 680 930 0 0 {name=l35 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 930 2 0 {name=l36 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 770 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1100 0 0 {name=Mrb1_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 1070 2 0 {name=l37 sig_type=std_logic lab=rwlen_b1}
C {devices/lab_pin.sym} 720 1130 2 0 {name=l38 sig_type=std_logic lab=rwlen_g1}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l39 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 1100 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 770 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1270 0 0 {name=Mrb2_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 1240 2 0 {name=l41 sig_type=std_logic lab=rwlen_b2}
C {devices/lab_pin.sym} 720 1300 2 0 {name=l42 sig_type=std_logic lab=rwlen_g2}
C {devices/lab_pin.sym} 680 1270 0 0 {name=l43 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 1270 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 770 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1440 0 0 {name=Mrb3_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 1410 2 0 {name=l45 sig_type=std_logic lab=rwlen_b3}
C {devices/lab_pin.sym} 720 1470 2 0 {name=l46 sig_type=std_logic lab=rwlen_g3}
C {devices/lab_pin.sym} 680 1440 0 0 {name=l47 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 1440 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 770 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1610 0 0 {name=Mrb0_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 1580 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1640 2 0 {name=l50 sig_type=std_logic lab=rwlen_b0}
C {devices/lab_pin.sym} 680 1610 0 0 {name=l51 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 1610 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 770 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1780 0 0 {name=Mrb1_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 1750 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1810 2 0 {name=l54 sig_type=std_logic lab=rwlen_b1}
C {devices/lab_pin.sym} 680 1780 0 0 {name=l55 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 1780 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 770 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 1950 0 0 {name=Mrb2_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 1920 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1980 2 0 {name=l58 sig_type=std_logic lab=rwlen_b2}
C {devices/lab_pin.sym} 680 1950 0 0 {name=l59 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 1950 2 0 {name=l60 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 770 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 2120 0 0 {name=Mrb3_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 2090 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2150 2 0 {name=l62 sig_type=std_logic lab=rwlen_b3}
C {devices/lab_pin.sym} 680 2120 0 0 {name=l63 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 2120 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 770 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2290 0 0 {name=Mrb0_n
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
C {devices/lab_pin.sym} 720 2260 2 0 {name=l65 sig_type=std_logic lab=rwlen_g0}
C {devices/lab_pin.sym} 720 2320 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2290 0 0 {name=l67 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 2290 2 0 {name=l68 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 770 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2460 0 0 {name=Mrb1_n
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
C {devices/lab_pin.sym} 720 2430 2 0 {name=l69 sig_type=std_logic lab=rwlen_g1}
C {devices/lab_pin.sym} 720 2490 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2460 0 0 {name=l71 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 2460 2 0 {name=l72 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 770 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2630 0 0 {name=Mrb2_n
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
C {devices/lab_pin.sym} 720 2600 2 0 {name=l73 sig_type=std_logic lab=rwlen_g2}
C {devices/lab_pin.sym} 720 2660 2 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2630 0 0 {name=l75 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 2630 2 0 {name=l76 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 770 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2800 0 0 {name=Mrb3_n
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
C {devices/lab_pin.sym} 720 2770 2 0 {name=l77 sig_type=std_logic lab=rwlen_g3}
C {devices/lab_pin.sym} 720 2830 2 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2800 0 0 {name=l79 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 720 2800 2 0 {name=l80 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 770 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2970 0 0 {name=Mrb0_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 2940 2 0 {name=l81 sig_type=std_logic lab=rwlen_g0}
C {devices/lab_pin.sym} 720 3000 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 2970 0 0 {name=l83 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 2970 2 0 {name=l84 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 770 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3140 0 0 {name=Mrb1_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 3110 2 0 {name=l85 sig_type=std_logic lab=rwlen_g1}
C {devices/lab_pin.sym} 720 3170 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 3140 0 0 {name=l87 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 3140 2 0 {name=l88 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 770 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3310 0 0 {name=Mrb2_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 3280 2 0 {name=l89 sig_type=std_logic lab=rwlen_g2}
C {devices/lab_pin.sym} 720 3340 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 3310 0 0 {name=l91 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 3310 2 0 {name=l92 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 770 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3480 0 0 {name=Mrb3_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 3450 2 0 {name=l93 sig_type=std_logic lab=rwlen_g3}
C {devices/lab_pin.sym} 720 3510 2 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 3480 0 0 {name=l95 sig_type=std_logic lab=rroot_d}
C {devices/lab_pin.sym} 720 3480 2 0 {name=l96 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 770 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=Mwp_clk
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 280 2 0 {name=l98 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l99 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 250 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {4 um: restores wroot_n at the clock fall} 1470 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=Mwp_q
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 450 2 0 {name=l102 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l103 sig_type=std_logic lab=write_q}
C {devices/lab_pin.sym} 1420 420 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {4 um: as the clock side} 1470 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 590 0 0 {name=Mwn_clk
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 560 2 0 {name=l105 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 1420 620 2 0 {name=l106 sig_type=std_logic lab=wroot_mid}
C {devices/lab_pin.sym} 1380 590 0 0 {name=l107 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 590 2 0 {name=l108 sig_type=std_logic lab=vss}
T {clk on top, last to arrive; 6 um for 4 branches} 1470 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=Mwn_q
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 2 0 {name=l109 sig_type=std_logic lab=wroot_mid}
C {devices/lab_pin.sym} 1420 790 2 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 760 0 0 {name=l111 sig_type=std_logic lab=write_q}
C {devices/lab_pin.sym} 1420 760 2 0 {name=l112 sig_type=std_logic lab=vss}
T {6 um: series with the clock side} 1470 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 250 0 0 {name=Mwd1_p
L=0.25
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 280 2 0 {name=l114 sig_type=std_logic lab=wdly_1}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l115 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 250 2 0 {name=l116 sig_type=std_logic lab=vdd}
T {L 0.25: enables rise once the address has settled} 2170 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=Mwd1_n
L=0.25
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 390 2 0 {name=l117 sig_type=std_logic lab=wdly_1}
C {devices/lab_pin.sym} 2120 450 2 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l119 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 420 2 0 {name=l120 sig_type=std_logic lab=vss}
T {L 0.25: enables rise once the address has settled} 2170 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 590 0 0 {name=Mwd2_p
L=0.15
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 560 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 620 2 0 {name=l122 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2080 590 0 0 {name=l123 sig_type=std_logic lab=wdly_1}
C {devices/lab_pin.sym} 2120 590 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {4 um: restores wroot_d for the next access} 2170 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 760 0 0 {name=Mwd2_n
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 730 2 0 {name=l125 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 790 2 0 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l127 sig_type=std_logic lab=wdly_1}
C {devices/lab_pin.sym} 2120 760 2 0 {name=l128 sig_type=std_logic lab=vss}
T {3 um: drives the four branch inputs} 2170 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 930 0 0 {name=Mwb0_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 900 2 0 {name=l129 sig_type=std_logic lab=wwlen_b0}
C {devices/lab_pin.sym} 2120 960 2 0 {name=l130 sig_type=std_logic lab=wwlen_g0}
C {devices/lab_pin.sym} 2080 930 0 0 {name=l131 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 930 2 0 {name=l132 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 2170 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1100 0 0 {name=Mwb1_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 2 0 {name=l133 sig_type=std_logic lab=wwlen_b1}
C {devices/lab_pin.sym} 2120 1130 2 0 {name=l134 sig_type=std_logic lab=wwlen_g1}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l135 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 1100 2 0 {name=l136 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 2170 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1270 0 0 {name=Mwb2_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1240 2 0 {name=l137 sig_type=std_logic lab=wwlen_b2}
C {devices/lab_pin.sym} 2120 1300 2 0 {name=l138 sig_type=std_logic lab=wwlen_g2}
C {devices/lab_pin.sym} 2080 1270 0 0 {name=l139 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 1270 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 2170 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1440 0 0 {name=Mwb3_pd
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1410 2 0 {name=l141 sig_type=std_logic lab=wwlen_b3}
C {devices/lab_pin.sym} 2120 1470 2 0 {name=l142 sig_type=std_logic lab=wwlen_g3}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l143 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 1440 2 0 {name=l144 sig_type=std_logic lab=vdd}
T {hvt series pair, 16 feet: the delayed input at the output} 2170 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1610 0 0 {name=Mwb0_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1580 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1640 2 0 {name=l146 sig_type=std_logic lab=wwlen_b0}
C {devices/lab_pin.sym} 2080 1610 0 0 {name=l147 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 1610 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 2170 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1780 0 0 {name=Mwb1_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1750 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1810 2 0 {name=l150 sig_type=std_logic lab=wwlen_b1}
C {devices/lab_pin.sym} 2080 1780 0 0 {name=l151 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 1780 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 2170 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 1950 0 0 {name=Mwb2_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 1920 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1980 2 0 {name=l154 sig_type=std_logic lab=wwlen_b2}
C {devices/lab_pin.sym} 2080 1950 0 0 {name=l155 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 1950 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 2170 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 2120 0 0 {name=Mwb3_p
L=0.15
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2120 2090 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 2150 2 0 {name=l158 sig_type=std_logic lab=wwlen_b3}
C {devices/lab_pin.sym} 2080 2120 0 0 {name=l159 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 2120 2 0 {name=l160 sig_type=std_logic lab=vdd}
T {hvt series pair: off in standby} 2170 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2290 0 0 {name=Mwb0_n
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
C {devices/lab_pin.sym} 2120 2260 2 0 {name=l161 sig_type=std_logic lab=wwlen_g0}
C {devices/lab_pin.sym} 2120 2320 2 0 {name=l162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2290 0 0 {name=l163 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 2290 2 0 {name=l164 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 2170 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2460 0 0 {name=Mwb1_n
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
C {devices/lab_pin.sym} 2120 2430 2 0 {name=l165 sig_type=std_logic lab=wwlen_g1}
C {devices/lab_pin.sym} 2120 2490 2 0 {name=l166 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2460 0 0 {name=l167 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 2460 2 0 {name=l168 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 2170 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2630 0 0 {name=Mwb2_n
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
C {devices/lab_pin.sym} 2120 2600 2 0 {name=l169 sig_type=std_logic lab=wwlen_g2}
C {devices/lab_pin.sym} 2120 2660 2 0 {name=l170 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2630 0 0 {name=l171 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 2630 2 0 {name=l172 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 2170 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=Mwb3_n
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
C {devices/lab_pin.sym} 2120 2770 2 0 {name=l173 sig_type=std_logic lab=wwlen_g3}
C {devices/lab_pin.sym} 2120 2830 2 0 {name=l174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2800 0 0 {name=l175 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2120 2800 2 0 {name=l176 sig_type=std_logic lab=vss}
T {2 um: enables fall at the clock fall} 2170 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2970 0 0 {name=Mwb0_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 2940 2 0 {name=l177 sig_type=std_logic lab=wwlen_g0}
C {devices/lab_pin.sym} 2120 3000 2 0 {name=l178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 2970 0 0 {name=l179 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 2970 2 0 {name=l180 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 2170 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3140 0 0 {name=Mwb1_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 3110 2 0 {name=l181 sig_type=std_logic lab=wwlen_g1}
C {devices/lab_pin.sym} 2120 3170 2 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 3140 0 0 {name=l183 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 3140 2 0 {name=l184 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 2170 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3310 0 0 {name=Mwb2_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 3280 2 0 {name=l185 sig_type=std_logic lab=wwlen_g2}
C {devices/lab_pin.sym} 2120 3340 2 0 {name=l186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 3310 0 0 {name=l187 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 3310 2 0 {name=l188 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 2170 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3480 0 0 {name=Mwb3_nd
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 3450 2 0 {name=l189 sig_type=std_logic lab=wwlen_g3}
C {devices/lab_pin.sym} 2120 3510 2 0 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 3480 0 0 {name=l191 sig_type=std_logic lab=wroot_d}
C {devices/lab_pin.sym} 2120 3480 2 0 {name=l192 sig_type=std_logic lab=vss}
T {small: the undelayed input ends the enable} 2170 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 250 0 0 {name=Mwen_p
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 280 2 0 {name=l194 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l195 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2820 250 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {hvt: off in standby; 6 um: 32 write drivers} 2870 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 420 0 0 {name=Mwen_n
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 390 2 0 {name=l197 sig_type=std_logic lab=wen}
C {devices/lab_pin.sym} 2820 450 2 0 {name=l198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 420 0 0 {name=l199 sig_type=std_logic lab=wroot_n}
C {devices/lab_pin.sym} 2820 420 2 0 {name=l200 sig_type=std_logic lab=vss}
T {3 um: wen falls with the wordlines} 2870 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 590 0 0 {name=Ml1_p
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 2820 560 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 620 2 0 {name=l202 sig_type=std_logic lab=le_1}
C {devices/lab_pin.sym} 2780 590 0 0 {name=l203 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 2820 590 2 0 {name=l204 sig_type=std_logic lab=vdd}
T {hvt, long: le follows the wordline rise} 2870 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=Ml1_n
L=0.15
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 730 2 0 {name=l205 sig_type=std_logic lab=le_1}
C {devices/lab_pin.sym} 2820 790 2 0 {name=l206 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 760 0 0 {name=l207 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 2820 760 2 0 {name=l208 sig_type=std_logic lab=vss}
T {minimum: le falls early at the clock fall} 2870 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 930 0 0 {name=Ml2_p
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 900 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 960 2 0 {name=l210 sig_type=std_logic lab=le_2}
C {devices/lab_pin.sym} 2780 930 0 0 {name=l211 sig_type=std_logic lab=le_1}
C {devices/lab_pin.sym} 2820 930 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {1 um: le_2 back high at the clock fall} 2870 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=Ml2_n
L=0.3
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2820 1070 2 0 {name=l213 sig_type=std_logic lab=le_2}
C {devices/lab_pin.sym} 2820 1130 2 0 {name=l214 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=l215 sig_type=std_logic lab=le_1}
C {devices/lab_pin.sym} 2820 1100 2 0 {name=l216 sig_type=std_logic lab=vss}
T {long: le follows the wordline rise} 2870 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 250 0 0 {name=Mle_p
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 3520 220 2 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 280 2 0 {name=l218 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l219 sig_type=std_logic lab=le_2}
C {devices/lab_pin.sym} 3520 250 2 0 {name=l220 sig_type=std_logic lab=vdd}
T {hvt: off in standby; 6 um: 32 sense latches} 3570 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 420 0 0 {name=Mle_n
L=0.15
W=3
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3520 390 2 0 {name=l221 sig_type=std_logic lab=le}
C {devices/lab_pin.sym} 3520 450 2 0 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 420 0 0 {name=l223 sig_type=std_logic lab=le_2}
C {devices/lab_pin.sym} 3520 420 2 0 {name=l224 sig_type=std_logic lab=vss}
T {3 um: closes the latches at the clock fall} 3570 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3500 590 0 0 {name=Mpa_p
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8_hvt
spiceprefix=X}
C {devices/lab_pin.sym} 3520 560 2 0 {name=l225 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 620 2 0 {name=l226 sig_type=std_logic lab=pre_act}
C {devices/lab_pin.sym} 3480 590 0 0 {name=l227 sig_type=std_logic lab=pre_n_in}
C {devices/lab_pin.sym} 3520 590 2 0 {name=l228 sig_type=std_logic lab=vdd}
T {hvt: off with vdd across in standby} 3570 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 760 0 0 {name=Mpa_n
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3520 730 2 0 {name=l229 sig_type=std_logic lab=pre_act}
C {devices/lab_pin.sym} 3520 790 2 0 {name=l230 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3480 760 0 0 {name=l231 sig_type=std_logic lab=pre_n_in}
C {devices/lab_pin.sym} 3520 760 2 0 {name=l232 sig_type=std_logic lab=vss}
T {small: one NAND input} 3570 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 250 0 0 {name=Mpp_r
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4220 220 2 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 280 2 0 {name=l234 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 4180 250 0 0 {name=l235 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 4220 250 2 0 {name=l236 sig_type=std_logic lab=vdd}
T {6 um: precharge off one gate after the read root} 4270 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 420 0 0 {name=Mpp_c
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4220 390 2 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 450 2 0 {name=l238 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 4180 420 0 0 {name=l239 sig_type=std_logic lab=pre_act}
C {devices/lab_pin.sym} 4220 420 2 0 {name=l240 sig_type=std_logic lab=vdd}
T {6 um: 32 precharge inputs and the bus} 4270 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 590 0 0 {name=Mpn_r
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4220 560 2 0 {name=l241 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 4220 620 2 0 {name=l242 sig_type=std_logic lab=pre_mid}
C {devices/lab_pin.sym} 4180 590 0 0 {name=l243 sig_type=std_logic lab=rroot_n}
C {devices/lab_pin.sym} 4220 590 2 0 {name=l244 sig_type=std_logic lab=vss}
T {6 um: series pair turns precharge on} 4270 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 760 0 0 {name=Mpn_c
L=0.15
W=6
nf=1
mult=1
ad=1.74
pd=12.58
as=1.74
ps=12.58
nrd=0
nrs=0
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4220 730 2 0 {name=l245 sig_type=std_logic lab=pre_mid}
C {devices/lab_pin.sym} 4220 790 2 0 {name=l246 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4180 760 0 0 {name=l247 sig_type=std_logic lab=pre_act}
C {devices/lab_pin.sym} 4220 760 2 0 {name=l248 sig_type=std_logic lab=vss}
T {6 um: series pair turns precharge on} 4270 740 0 0 0.2 0.2 {}
