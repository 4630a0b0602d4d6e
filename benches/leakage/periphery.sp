Nectile periphery standby leakage
* ==============================================================================
* periphery.sp  Standby leakage of every periphery block, operating point
* ==============================================================================

* ------------------------------------------------------------------------------
* Input levels
* ------------------------------------------------------------------------------
* Standby is the clock stopped low with en low: pre_n and park high, every
* enable and le low, rbl parked. Block inputs come from two rails through 1 kOhm.
* Inputs that standby leaves open (data, address, dout) get both levels.
vhi_src  hi_src  0  {vdd}
vlo_src  lo_src  0  0
rhi      hi      hi_src  1k
rlo      lo      lo_src  1k

* ------------------------------------------------------------------------------
* Column timing, precharge, write driver and sense
* ------------------------------------------------------------------------------
* Each block has its own supply, named after the figure it gives. The
* precharge and write driver take their delayed inputs from a coltiming in
* the same state. The idle set is the conventional state with rbl held high.
vcoltiming        v_coltiming        0  {vdd}
vcoltiming_idle   v_coltiming_idle   0  {vdd}
vprecharge        v_precharge        0  {vdd}
vprecharge_idle   v_precharge_idle   0  {vdd}
vwrdrv_d0         v_wrdrv_d0         0  {vdd}
vwrdrv_d1         v_wrdrv_d1         0  {vdd}
vsense_dout0      v_sense_dout0      0  {vdd}
vsense_dout1      v_sense_dout1      0  {vdd}
vsense_idle_dout0 v_sense_idle_dout0 0  {vdd}
vsense_idle_dout1 v_sense_idle_dout1 0  {vdd}

xcoltiming      lo hi lo pre_dly park_dly wen_dly v_coltiming 0 coltiming
xcoltiming_idle lo lo lo pre_dly_idle park_dly_idle wen_dly_idle v_coltiming_idle 0 coltiming

xprecharge      hi pre_dly hi park_dly rbl_parked v_precharge 0 precharge
xprecharge_idle lo pre_dly_idle lo park_dly_idle rbl_high v_precharge_idle 0 precharge

xwrdrv_d0 lo lo wen_dly wbl_d0 wblb_d0 v_wrdrv_d0 0 wrdrv
xwrdrv_d1 hi lo wen_dly wbl_d1 wblb_d1 v_wrdrv_d1 0 wrdrv

xsense_dout0      lo lo dout0      v_sense_dout0      0 sense
xsense_dout1      lo lo dout1      v_sense_dout1      0 sense
xsense_idle_dout0 hi lo dout_idle0 v_sense_idle_dout0 0 sense
xsense_idle_dout1 hi lo dout_idle1 v_sense_idle_dout1 0 sense

* The sense latch holds dout while le is low, so its state is set here.
.nodeset v(xsense_dout0.latch_n)={vdd}      v(dout0)=0
.nodeset v(xsense_dout1.latch_n)=0          v(dout1)={vdd}
.nodeset v(xsense_idle_dout0.latch_n)={vdd} v(dout_idle0)=0
.nodeset v(xsense_idle_dout1.latch_n)=0     v(dout_idle1)={vdd}

* ------------------------------------------------------------------------------
* Clock gates
* ------------------------------------------------------------------------------
* clk and both qualifiers low; the controller's pre_n high in standby and low
* in the idle set, where rbl is held high.
vclkgate       v_clkgate       0  {vdd}
vclkgate_idle  v_clkgate_idle  0  {vdd}
xclkgate      lo lo lo hi r0 r1 r2 r3 w0 w1 w2 w3 le wen pre_n v_clkgate 0 clkgate
xclkgate_idle lo lo lo lo ri0 ri1 ri2 ri3 wi0 wi1 wi2 wi3 le_idle wen_idle pre_n_idle v_clkgate_idle 0 clkgate

* ------------------------------------------------------------------------------
* Row drivers and predecoders
* ------------------------------------------------------------------------------
* One row sees both predecoded lines high, 7 only pa, 7 only pb, 49 neither.
vrowdrv_11  v_rowdrv_11  0  {vdd}
vrowdrv_10  v_rowdrv_10  0  {vdd}
vrowdrv_01  v_rowdrv_01  0  {vdd}
vrowdrv_00  v_rowdrv_00  0  {vdd}
xrowdrv_11  hi hi lo lo rwl_11 wwl_11 v_rowdrv_11 0 rowdrv
xrowdrv_10  hi lo lo lo rwl_10 wwl_10 v_rowdrv_10 0 rowdrv
xrowdrv_01  lo hi lo lo rwl_01 wwl_01 v_rowdrv_01 0 rowdrv
xrowdrv_00  lo lo lo lo rwl_00 wwl_00 v_rowdrv_00 0 rowdrv

* Every address on a2 a1 a0, named by its value
vpredec_0  v_predec_0  0  {vdd}
vpredec_1  v_predec_1  0  {vdd}
vpredec_2  v_predec_2  0  {vdd}
vpredec_3  v_predec_3  0  {vdd}
vpredec_4  v_predec_4  0  {vdd}
vpredec_5  v_predec_5  0  {vdd}
vpredec_6  v_predec_6  0  {vdd}
vpredec_7  v_predec_7  0  {vdd}
xpredec_0  lo lo lo lo lo p0_7 p0_6 p0_5 p0_4 p0_3 p0_2 p0_1 p0_0 v_predec_0 0 predec3to8
xpredec_1  lo lo hi lo lo p1_7 p1_6 p1_5 p1_4 p1_3 p1_2 p1_1 p1_0 v_predec_1 0 predec3to8
xpredec_2  lo hi lo lo lo p2_7 p2_6 p2_5 p2_4 p2_3 p2_2 p2_1 p2_0 v_predec_2 0 predec3to8
xpredec_3  lo hi hi lo lo p3_7 p3_6 p3_5 p3_4 p3_3 p3_2 p3_1 p3_0 v_predec_3 0 predec3to8
xpredec_4  hi lo lo lo lo p4_7 p4_6 p4_5 p4_4 p4_3 p4_2 p4_1 p4_0 v_predec_4 0 predec3to8
xpredec_5  hi lo hi lo lo p5_7 p5_6 p5_5 p5_4 p5_3 p5_2 p5_1 p5_0 v_predec_5 0 predec3to8
xpredec_6  hi hi lo lo lo p6_7 p6_6 p6_5 p6_4 p6_3 p6_2 p6_1 p6_0 v_predec_6 0 predec3to8
xpredec_7  hi hi hi lo lo p7_7 p7_6 p7_5 p7_4 p7_3 p7_2 p7_1 p7_0 v_predec_7 0 predec3to8

* ------------------------------------------------------------------------------
* Kit cells
* ------------------------------------------------------------------------------
* Buffers of the enable tree and data path, and the dout load, at each input
* level. The kit's netlists come from their extracted layouts.
vbuf_2_in0  v_buf_2_in0  0  {vdd}
vbuf_2_in1  v_buf_2_in1  0  {vdd}
vbuf_8_in0  v_buf_8_in0  0  {vdd}
vbuf_8_in1  v_buf_8_in1  0  {vdd}
vbuf_16_in0 v_buf_16_in0 0  {vdd}
vbuf_16_in1 v_buf_16_in1 0  {vdd}
vinv_1_in0  v_inv_1_in0  0  {vdd}
vinv_1_in1  v_inv_1_in1  0  {vdd}
xbuf_2_in0  lo 0 0 v_buf_2_in0 v_buf_2_in0 buf_2_out0 sky130_fd_sc_hd__buf_2
xbuf_2_in1  hi 0 0 v_buf_2_in1 v_buf_2_in1 buf_2_out1 sky130_fd_sc_hd__buf_2
xbuf_8_in0  lo 0 0 v_buf_8_in0 v_buf_8_in0 buf_8_out0 sky130_fd_sc_hd__buf_8
xbuf_8_in1  hi 0 0 v_buf_8_in1 v_buf_8_in1 buf_8_out1 sky130_fd_sc_hd__buf_8
xbuf_16_in0 lo 0 0 v_buf_16_in0 v_buf_16_in0 buf_16_out0 sky130_fd_sc_hd__buf_16
xbuf_16_in1 hi 0 0 v_buf_16_in1 v_buf_16_in1 buf_16_out1 sky130_fd_sc_hd__buf_16
xinv_1_in0  lo 0 0 v_inv_1_in0 v_inv_1_in0 inv_1_out0 sky130_fd_sc_hd__inv_1
xinv_1_in1  hi 0 0 v_inv_1_in1 v_inv_1_in1 inv_1_out1 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* The gates synthesised from the controller RTL, with clk, en and we low and
* every address and data pin at the level in the figure's name.
vcontroller_pins0  v_controller_pins0  0  {vdd}
vcontroller_pins1  v_controller_pins1  0  {vdd}
.include controller.spice
xcontroller_pins0  lo lo lo lo v_controller_pins0 0 nectile_ctrl_standby
xcontroller_pins1  lo lo lo hi v_controller_pins1 0 nectile_ctrl_standby

* At the default gmin every node carries about 10 pA at 1.98 V.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
op
foreach block clkgate clkgate_idle coltiming coltiming_idle precharge precharge_idle wrdrv_d0 wrdrv_d1 sense_dout0 sense_dout1 sense_idle_dout0 sense_idle_dout1 rowdrv_11 rowdrv_10 rowdrv_01 rowdrv_00 predec_0 predec_1 predec_2 predec_3 predec_4 predec_5 predec_6 predec_7 buf_2_in0 buf_2_in1 buf_8_in0 buf_8_in1 buf_16_in0 buf_16_in1 inv_1_in0 inv_1_in1 controller_pins0 controller_pins1
  let leak = -1e9 * i(v$block)
  echo "leak_$block = $&leak"
end
let inputs = -1e9 * i(vhi_src)
echo "leak_inputs = $&inputs"
echo "dout0_v = $&v(dout0)"
echo "dout1_v = $&v(dout1)"
echo "dout_idle0_v = $&v(dout_idle0)"
echo "dout_idle1_v = $&v(dout_idle1)"
echo "rbl_parked_v = $&v(rbl_parked)"
echo "rbl_high_v = $&v(rbl_high)"
echo "wbl_d0_v = $&v(wbl_d0)"
echo "wblb_d1_v = $&v(wblb_d1)"
.endc
.end
