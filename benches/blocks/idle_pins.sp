Nectile idle cycles with toggling pins
* ==============================================================================
* idle_pins.sp  Pin activity in idle cycles against the array periphery
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The clock rises at 3, 8, 13, 18, 23 and 28 ns. Cycle 0 writes row 42 with
* din31 at 1. Cycles 1 to 4 are idle, and addr, we and every din toggle at
* 0.3 ns after each clock edge, through the low phases as well. Cycle 5 reads
* row 21 with en raised at its 2.0 ns setup time, after the address.
vsrc_clk  src_clk  0 pulse(0 {vdd} 2.95n 0.1n 0.1n 2.4n 5n)
vsrc_en   src_en   0 pwl(0 {vdd}  3.3n {vdd}  3.4n 0  26.0n 0  26.1n {vdd}  28.3n {vdd}  28.4n 0)
vsrc_we   src_we   0 pwl(0 {vdd}  3.3n {vdd}  3.4n 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                        10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                        18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n 0)

* Row 42 (101010), then 0 and 63 in turn through the idle cycles, then row 21
* (010101) for the read. Odd address bits are high in row 42, even ones in
* row 21.
vsrc_addr5 src_addr5 0 pwl(0 {vdd}  3.3n {vdd}  3.4n 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                          10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                          18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n 0)
vsrc_addr4 src_addr4 0 pwl(0 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                          10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                          18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n {vdd})
vsrc_addr3 src_addr3 0 pwl(0 {vdd}  3.3n {vdd}  3.4n 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                          10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                          18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n 0)
vsrc_addr2 src_addr2 0 pwl(0 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                          10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                          18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n {vdd})
vsrc_addr1 src_addr1 0 pwl(0 {vdd}  3.3n {vdd}  3.4n 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                          10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                          18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n 0)
vsrc_addr0 src_addr0 0 pwl(0 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                          10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                          18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n {vdd})

* din31 is 1 for the write and toggles with the others while idle
vsrc_din31    src_din31    0 pwl(0 {vdd}  3.3n {vdd}  3.4n 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                                10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                                18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n 0)
vsrc_din_rest src_din_rest 0 pwl(0 0  5.8n 0  5.9n {vdd}  8.3n {vdd}  8.4n 0
+                                10.8n 0  10.9n {vdd}  13.3n {vdd}  13.4n 0  15.8n 0  15.9n {vdd}
+                                18.3n {vdd}  18.4n 0  20.8n 0  20.9n {vdd}  23.3n {vdd}  23.4n 0)

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
xdrv_clk   src_clk   vss vss vdrv vdrv clk   sky130_fd_sc_hd__buf_2
xdrv_en    src_en    vss vss vdrv vdrv en    sky130_fd_sc_hd__buf_2
xdrv_we    src_we    vss vss vdrv vdrv we    sky130_fd_sc_hd__buf_2
xdrv_addr5 src_addr5 vss vss vdrv vdrv addr5 sky130_fd_sc_hd__buf_2
xdrv_addr4 src_addr4 vss vss vdrv vdrv addr4 sky130_fd_sc_hd__buf_2
xdrv_addr3 src_addr3 vss vss vdrv vdrv addr3 sky130_fd_sc_hd__buf_2
xdrv_addr2 src_addr2 vss vss vdrv vdrv addr2 sky130_fd_sc_hd__buf_2
xdrv_addr1 src_addr1 vss vss vdrv vdrv addr1 sky130_fd_sc_hd__buf_2
xdrv_addr0 src_addr0 vss vss vdrv vdrv addr0 sky130_fd_sc_hd__buf_2
xdrv_din31 src_din31 vss vss vdrv vdrv din31 sky130_fd_sc_hd__buf_2
xdrv_din0  src_din_rest vss vss vdrv vdrv din0  sky130_fd_sc_hd__buf_2
xdrv_din1  src_din_rest vss vss vdrv vdrv din1  sky130_fd_sc_hd__buf_2
xdrv_din2  src_din_rest vss vss vdrv vdrv din2  sky130_fd_sc_hd__buf_2
xdrv_din3  src_din_rest vss vss vdrv vdrv din3  sky130_fd_sc_hd__buf_2
xdrv_din4  src_din_rest vss vss vdrv vdrv din4  sky130_fd_sc_hd__buf_2
xdrv_din5  src_din_rest vss vss vdrv vdrv din5  sky130_fd_sc_hd__buf_2
xdrv_din6  src_din_rest vss vss vdrv vdrv din6  sky130_fd_sc_hd__buf_2
xdrv_din7  src_din_rest vss vss vdrv vdrv din7  sky130_fd_sc_hd__buf_2
xdrv_din8  src_din_rest vss vss vdrv vdrv din8  sky130_fd_sc_hd__buf_2
xdrv_din9  src_din_rest vss vss vdrv vdrv din9  sky130_fd_sc_hd__buf_2
xdrv_din10 src_din_rest vss vss vdrv vdrv din10 sky130_fd_sc_hd__buf_2
xdrv_din11 src_din_rest vss vss vdrv vdrv din11 sky130_fd_sc_hd__buf_2
xdrv_din12 src_din_rest vss vss vdrv vdrv din12 sky130_fd_sc_hd__buf_2
xdrv_din13 src_din_rest vss vss vdrv vdrv din13 sky130_fd_sc_hd__buf_2
xdrv_din14 src_din_rest vss vss vdrv vdrv din14 sky130_fd_sc_hd__buf_2
xdrv_din15 src_din_rest vss vss vdrv vdrv din15 sky130_fd_sc_hd__buf_2
xdrv_din16 src_din_rest vss vss vdrv vdrv din16 sky130_fd_sc_hd__buf_2
xdrv_din17 src_din_rest vss vss vdrv vdrv din17 sky130_fd_sc_hd__buf_2
xdrv_din18 src_din_rest vss vss vdrv vdrv din18 sky130_fd_sc_hd__buf_2
xdrv_din19 src_din_rest vss vss vdrv vdrv din19 sky130_fd_sc_hd__buf_2
xdrv_din20 src_din_rest vss vss vdrv vdrv din20 sky130_fd_sc_hd__buf_2
xdrv_din21 src_din_rest vss vss vdrv vdrv din21 sky130_fd_sc_hd__buf_2
xdrv_din22 src_din_rest vss vss vdrv vdrv din22 sky130_fd_sc_hd__buf_2
xdrv_din23 src_din_rest vss vss vdrv vdrv din23 sky130_fd_sc_hd__buf_2
xdrv_din24 src_din_rest vss vss vdrv vdrv din24 sky130_fd_sc_hd__buf_2
xdrv_din25 src_din_rest vss vss vdrv vdrv din25 sky130_fd_sc_hd__buf_2
xdrv_din26 src_din_rest vss vss vdrv vdrv din26 sky130_fd_sc_hd__buf_2
xdrv_din27 src_din_rest vss vss vdrv vdrv din27 sky130_fd_sc_hd__buf_2
xdrv_din28 src_din_rest vss vss vdrv vdrv din28 sky130_fd_sc_hd__buf_2
xdrv_din29 src_din_rest vss vss vdrv vdrv din29 sky130_fd_sc_hd__buf_2
xdrv_din30 src_din_rest vss vss vdrv vdrv din30 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Controller, its output buffers and the clock gates
* ------------------------------------------------------------------------------
* As in the macro: buf_2 on addr_l, din_l, the qualifiers and the controller's
* pre_n, buf_8 on park, and the clock gates on the clk pin driving 20 fF of
* bus on wen, le and pre_n. The enable branches carry their wire but no row
* drivers, so rwlen_g0 rises earlier than in the macro and the setup margin
* below is on the safe side.
.include build/macro/nectile_ctrl.spice

xbuf_addr_l5 ctl_addr_l5 vss vss vdd vdd addr_l5 sky130_fd_sc_hd__buf_2
xbuf_addr_l4 ctl_addr_l4 vss vss vdd vdd addr_l4 sky130_fd_sc_hd__buf_2
xbuf_addr_l3 ctl_addr_l3 vss vss vdd vdd addr_l3 sky130_fd_sc_hd__buf_2
xbuf_addr_l2 ctl_addr_l2 vss vss vdd vdd addr_l2 sky130_fd_sc_hd__buf_2
xbuf_addr_l1 ctl_addr_l1 vss vss vdd vdd addr_l1 sky130_fd_sc_hd__buf_2
xbuf_addr_l0 ctl_addr_l0 vss vss vdd vdd addr_l0 sky130_fd_sc_hd__buf_2
xbuf_din_l31 ctl_din_l31 vss vss vdd vdd din_l31 sky130_fd_sc_hd__buf_2
xbuf_read_q  ctl_read_q  vss vss vdd vdd read_q  sky130_fd_sc_hd__buf_2
xbuf_write_q ctl_write_q vss vss vdd vdd write_q sky130_fd_sc_hd__buf_2
xbuf_pre_n   ctl_pre_n   vss vss vdd vdd pre_n_ctl sky130_fd_sc_hd__buf_2
xbuf_park    ctl_park    vss vss vdd vdd park    sky130_fd_sc_hd__buf_8

xclkgate clk read_q write_q pre_n_ctl rwlen_g0 rwlen_g1 rwlen_g2 rwlen_g3
+        wwlen_g0 wwlen_g1 wwlen_g2 wwlen_g3 sense_le wen pre_n vdd vss clkgate
cbus_wen      wen      vss 20f
cbus_sense_le sense_le vss 20f
cbus_pre_n    pre_n    vss 20f
cbus_park     park     vss 20f
cbranch_r0    rwlen_g0 vss 10f
cbranch_r1    rwlen_g1 vss 10f
cbranch_r2    rwlen_g2 vss 10f
cbranch_r3    rwlen_g3 vss 10f
cbranch_w0    wwlen_g0 vss 10f
cbranch_w1    wwlen_g1 vss 10f
cbranch_w2    wwlen_g2 vss 10f
cbranch_w3    wwlen_g3 vss 10f

* ------------------------------------------------------------------------------
* Predecoders, column timing and one write driver
* ------------------------------------------------------------------------------
* Each predecoded line carries the macro's 30 fF of wire and the gates of the
* 8 row drivers it selects (2 um read and 1.2 um write stack device each, at
* about 1.9 fF/um), 79 fF in all. Each write bitline carries its extracted
* load (wbl 72.2 fF, wblb 70.3 fF).
xpredec_a addr_l2 addr_l1 addr_l0 rwlen_g3 wwlen_g3 pa7 pa6 pa5 pa4 pa3 pa2 pa1 pa0 vdd vss predec3to8
xpredec_b addr_l5 addr_l4 addr_l3 rwlen_g3 wwlen_g3 pb7 pb6 pb5 pb4 pb3 pb2 pb1 pb0 vdd vss predec3to8
cpa0 pa0 vss 79f
cpa1 pa1 vss 79f
cpa2 pa2 vss 79f
cpa3 pa3 vss 79f
cpa4 pa4 vss 79f
cpa5 pa5 vss 79f
cpa6 pa6 vss 79f
cpa7 pa7 vss 79f
cpb0 pb0 vss 79f
cpb1 pb1 vss 79f
cpb2 pb2 vss 79f
cpb3 pb3 vss 79f
cpb4 pb4 vss 79f
cpb5 pb5 vss 79f
cpb6 pb6 vss 79f
cpb7 pb7 vss 79f

xcoltiming sense_le park wen pre_dly park_dly wen_dly vdd vss coltiming
cbus_pre_dly  pre_dly  vss 20f
cbus_park_dly park_dly vss 20f
cbus_wen_dly  wen_dly  vss 20f

xwd31 din_l31 wen wen_dly wbl31 wblb31 vdd vss wrdrv
cwbl31  wbl31  vss 72.2f
cwblb31 wblb31 vss 70.3f

.save v(vdd) v(clk) v(en) v(rwlen_g0) v(wen) v(din_l31) v(addr_l0) v(addr_l5)
+     v(pa0) v(pa1) v(pa2) v(pa3) v(pa4) v(pa5) v(pa6) v(pa7)
+     v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7)
+     v(xwd31.data) v(xwd31.latch_n)

.control
tran 5p 31n 0 50p
let half = 0.5*v(vdd)[0]

* ------------------------------------------------------------------------------
* Idle window
* ------------------------------------------------------------------------------
* From 1 ns after the first idle rising edge, once the lines have followed the
* end of the write, to en rising for the read. A line counts as moved when it
* swings by more than half supply.
let moved_predecoded = 0
foreach line pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7
  meas tran top max v($line) from=9n to=26n
  meas tran bottom min v($line) from=9n to=26n
  if top - bottom gt half
    let moved_predecoded = moved_predecoded + 1
    echo moved in idle: $line
  end
end

let moved_latch = 0
foreach node xwd31.data xwd31.latch_n
  meas tran top max v($node) from=9n to=26n
  meas tran bottom min v($node) from=9n to=26n
  if top - bottom gt half
    let moved_latch = moved_latch + 1
    echo moved in idle: $node
  end
end
let moved_lines = moved_predecoded + moved_latch

* ------------------------------------------------------------------------------
* Read after idle
* ------------------------------------------------------------------------------
* Row 21 selects pa5 and pb2. The setup margin runs from the last of the
* four predecoded lines that change to rwlen_g0 rising at the domino feet.
meas tran t_en    when v(en)=half rise=1 from=20n
meas tran t_pa5   when v(pa5)=half rise=1 from=26n
meas tran t_pb2   when v(pb2)=half rise=1 from=26n
meas tran t_pa0   when v(pa0)=half fall=1 from=26n
meas tran t_pb0   when v(pb0)=half fall=1 from=26n
meas tran t_clk   when v(clk)=half rise=1 from=27n
meas tran t_foot  when v(rwlen_g0)=half rise=1 from=27n
let t_settle = max(max(t_pa5, t_pb2), max(t_pa0, t_pb0))
let setup_margin_ns = (t_foot - t_settle)*1e9
let en_setup_ns = (t_clk - t_en)*1e9
let settle_after_edge_ns = (t_settle - t_clk)*1e9

echo "moved_predecoded = $&moved_predecoded"
echo "moved_latch = $&moved_latch"
echo "moved_lines = $&moved_lines"
echo "en_setup_ns = $&en_setup_ns"
echo "settle_after_edge_ns = $&settle_after_edge_ns"
echo "setup_margin_ns = $&setup_margin_ns"
.endc

.end
