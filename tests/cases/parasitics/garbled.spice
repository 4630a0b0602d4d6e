* garbled.spice  Made-up extracted tile with a capacitor of unknown unit
.subckt nectile_tile wwl60 wwl61 wwl62 wwl63 rwl60 rwl61 rwl62 rwl63 wbl28 wbl29 wbl30 wbl31
+ wblb28 wblb29 wblb30 wblb31 rbl28 rbl29 rbl30 rbl31 vdd vss
X0 rbl31 rwl63 xcell_r63_c31_stack vss sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.0441 ps=0.63 w=0.42 l=0.15
C0 rbl28 vss 9.9e-15
C1 rbl29 vss 4e-15
C2 rbl30 vss 4f
C3 rbl31 vss 0.004q
C4 wbl28 vss 2e-15
C5 wbl29 vss 2e-15
C6 wbl30 vss 2e-15
C7 wbl31 vss 2e-15
C8 wblb28 vss 3.2fF
C9 wblb29 vss 3.2fF
C10 wblb30 vss 3.2fF
C11 wblb31 vss 7e-15
C12 rwl60 vss 4.8e-15
C13 wwl60 vdd 6e-15
C14 rwl61 vss 4.8e-15
C15 wwl61 vdd 6e-15
C16 rwl62 vss 4.8e-15
C17 wwl62 vdd 6e-15
C18 rwl63 vss 4.8e-15
C19 wwl63 vdd 6e-15
C20 rbl28 rbl29 4e-16
C21 rbl29 rbl30 4e-16
C22 rbl30 rbl31 4e-16
.ends
