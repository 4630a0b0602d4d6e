Nectile read slice
* ==============================================================================
* read_slice.sp  One enable branch, row and column reading after idle
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Clock rises at 5, 10 and 15 ns. Cycle 1 reads row 1 (a 0) so that dout
* starts at 0, cycle 2 is idle and parks rbl, cycle 3 reads row 0 (a 1) with
* en raised 2.0 ns before the edge. Controller outputs move at their
* constraint bounds after en or after the clock, each from a 50 ps ramp
* through the kit buffer that the macro puts behind it.
.include build/macro/nectile_loads.spice
.include build/macro/nectile_bounds.spice
.param edge     = 100p
.param ramp     = 50p
.param setup    = 2.0n
.param rwl_ohm  = 300
.param rbl_ohm  = 400
.param en1      = {5n - setup}
.param en3      = {15n - setup}

* Input charge of the other 31 columns and the bus wire, from the block
* benches, and the other branches of both trees
.param cbus_pre_n    = 123f
.param cbus_pre_dly  = 134f
.param cbus_park     = 74f
.param cbus_park_dly = 76f
.param cbus_le       = 120f
.param cbus_wen      = 100f
.param cbranch       = 60f

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vdd     vdd   0  {vdd}
vdrv    vdrv  0  {vdd}
vvss    vss   0  0

vclk    src_clk    0  pwl(0 0  5n 0  {5n+edge} {vdd}  7.5n {vdd}  {7.5n+edge} 0
+                          10n 0  {10n+edge} {vdd}  12.5n {vdd}  {12.5n+edge} 0
+                          15n 0  {15n+edge} {vdd}  17.5n {vdd}  {17.5n+edge} 0)
vread   src_read_q 0  pwl(0 0  {en1+ctrl_read_q_rise} 0  {en1+ctrl_read_q_rise+ramp} {vdd}
+                          {7.5n+ctrl_read_q_fall} {vdd}  {7.5n+ctrl_read_q_fall+ramp} 0
+                          {en3+ctrl_read_q_rise} 0  {en3+ctrl_read_q_rise+ramp} {vdd})
vwrite  src_write_q 0 0
vpre    src_pre_n  0  pwl(0 {vdd}  {en1+ctrl_pre_n_fall} {vdd}  {en1+ctrl_pre_n_fall+ramp} 0
+                          {5n+ctrl_pre_n_rise} 0  {5n+ctrl_pre_n_rise+ramp} {vdd}
+                          {en3+ctrl_pre_n_fall} {vdd}  {en3+ctrl_pre_n_fall+ramp} 0
+                          {15n+ctrl_pre_n_rise} 0  {15n+ctrl_pre_n_rise+ramp} {vdd})
vpark   src_park   0  pwl(0 {vdd}  {en1+ctrl_park_fall} {vdd}  {en1+ctrl_park_fall+ramp} 0
+                          {7.5n+ctrl_park_rise} 0  {7.5n+ctrl_park_rise+ramp} {vdd}
+                          {en3+ctrl_park_fall} {vdd}  {en3+ctrl_park_fall+ramp} 0)

* Predecoded lines settle in the low phase, row 1 for cycle 1 and row 0 for
* cycle 3
vpa0    src_pa0  0  pwl(0 0  13.5n 0  {13.5n+edge} {vdd})
vpa1    src_pa1  0  pwl(0 0  3.5n 0  {3.5n+edge} {vdd}  8n {vdd}  {8n+edge} 0)
vpb0    src_pb0  0  pwl(0 0  3.5n 0  {3.5n+edge} {vdd})
vlow    src_low  0  0

xbclk   src_clk     vss vss vdrv vdrv clk      sky130_fd_sc_hd__buf_2
cpin    clk vss 2f
xbread  src_read_q  vss vss vdd vdd read_q   sky130_fd_sc_hd__buf_2
xbwrite src_write_q vss vss vdd vdd write_q  sky130_fd_sc_hd__buf_2
xbpre   src_pre_n   vss vss vdd vdd pre_n_ctl sky130_fd_sc_hd__buf_2
xbpark  src_park    vss vss vdd vdd park     sky130_fd_sc_hd__buf_8
xbpa0   src_pa0     vss vss vdd vdd pa0      sky130_fd_sc_hd__buf_2
xbpa1   src_pa1     vss vss vdd vdd pa1      sky130_fd_sc_hd__buf_2
xbpb0   src_pb0     vss vss vdd vdd pb0      sky130_fd_sc_hd__buf_2
xblow   src_low     vss vss vdd vdd low      sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Clock gates and column timing
* ------------------------------------------------------------------------------
xgate   clk read_q write_q pre_n_ctl rwlen_g0 rwlen_g1 rwlen_g2 rwlen_g3
+       wwlen_g0 wwlen_g1 wwlen_g2 wwlen_g3 le wen pre_n vdd vss clkgate
xtime   le park wen pre_dly park_dly wen_dly vdd vss coltiming

cbr1    rwlen_g1 vss {cbranch}
cbr2    rwlen_g2 vss {cbranch}
cbr3    rwlen_g3 vss {cbranch}
cbw0    wwlen_g0 vss {cbranch}
cbw1    wwlen_g1 vss {cbranch}
cbw2    wwlen_g2 vss {cbranch}
cbw3    wwlen_g3 vss {cbranch}
cwire0  rwlen_g0 vss 10f
cbus1   pre_n    vss {cbus_pre_n}
cbus2   pre_dly  vss {cbus_pre_dly}
cbus3   park     vss {cbus_park}
cbus4   park_dly vss {cbus_park_dly}
cbus5   le       vss {cbus_le}
cbus6   wen      vss {cbus_wen}

* ------------------------------------------------------------------------------
* Enable branch of 16 rows
* ------------------------------------------------------------------------------
* Rows 0 and 1 drive their whole read wordline with a cell at the far end,
* the other rows stay deselected on lumped wordline loads.
xrow0   pa0 pb0 rwlen_g0 wwlen_g0 rwl0 wwl0 vdd vss rowdrv
xrow1   pa1 pb0 rwlen_g0 wwlen_g0 rwl1 wwl1 vdd vss rowdrv
xrow2   low pb0 rwlen_g0 wwlen_g0 rwl2 wwl2 vdd vss rowdrv
xrow3   low pb0 rwlen_g0 wwlen_g0 rwl3 wwl3 vdd vss rowdrv
xrow4   low pb0 rwlen_g0 wwlen_g0 rwl4 wwl4 vdd vss rowdrv
xrow5   low pb0 rwlen_g0 wwlen_g0 rwl5 wwl5 vdd vss rowdrv
xrow6   low pb0 rwlen_g0 wwlen_g0 rwl6 wwl6 vdd vss rowdrv
xrow7   low pb0 rwlen_g0 wwlen_g0 rwl7 wwl7 vdd vss rowdrv
xrow8   pa0 low rwlen_g0 wwlen_g0 rwl8 wwl8 vdd vss rowdrv
xrow9   pa1 low rwlen_g0 wwlen_g0 rwl9 wwl9 vdd vss rowdrv
xrow10  low low rwlen_g0 wwlen_g0 rwl10 wwl10 vdd vss rowdrv
xrow11  low low rwlen_g0 wwlen_g0 rwl11 wwl11 vdd vss rowdrv
xrow12  low low rwlen_g0 wwlen_g0 rwl12 wwl12 vdd vss rowdrv
xrow13  low low rwlen_g0 wwlen_g0 rwl13 wwl13 vdd vss rowdrv
xrow14  low low rwlen_g0 wwlen_g0 rwl14 wwl14 vdd vss rowdrv
xrow15  low low rwlen_g0 wwlen_g0 rwl15 wwl15 vdd vss rowdrv
cwwl0   wwl0 vss {wwl_load_ff*1f}
cwwl1   wwl1 vss {wwl_load_ff*1f}
crwl2   rwl2 vss {rwl_load_ff*1f}
crwl3   rwl3 vss {rwl_load_ff*1f}
crwl4   rwl4 vss {rwl_load_ff*1f}
crwl5   rwl5 vss {rwl_load_ff*1f}
crwl6   rwl6 vss {rwl_load_ff*1f}
crwl7   rwl7 vss {rwl_load_ff*1f}
crwl8   rwl8 vss {rwl_load_ff*1f}
crwl9   rwl9 vss {rwl_load_ff*1f}
crwl10  rwl10 vss {rwl_load_ff*1f}
crwl11  rwl11 vss {rwl_load_ff*1f}
crwl12  rwl12 vss {rwl_load_ff*1f}
crwl13  rwl13 vss {rwl_load_ff*1f}
crwl14  rwl14 vss {rwl_load_ff*1f}
crwl15  rwl15 vss {rwl_load_ff*1f}
cwwl2   wwl2 vss {wwl_load_ff*1f}
cwwl3   wwl3 vss {wwl_load_ff*1f}
cwwl4   wwl4 vss {wwl_load_ff*1f}
cwwl5   wwl5 vss {wwl_load_ff*1f}
cwwl6   wwl6 vss {wwl_load_ff*1f}
cwwl7   wwl7 vss {wwl_load_ff*1f}
cwwl8   wwl8 vss {wwl_load_ff*1f}
cwwl9   wwl9 vss {wwl_load_ff*1f}
cwwl10  wwl10 vss {wwl_load_ff*1f}
cwwl11  wwl11 vss {wwl_load_ff*1f}
cwwl12  wwl12 vss {wwl_load_ff*1f}
cwwl13  wwl13 vss {wwl_load_ff*1f}
cwwl14  wwl14 vss {wwl_load_ff*1f}
cwwl15  wwl15 vss {wwl_load_ff*1f}

* Read wordlines of rows 0 and 1, 8 segments each
rrwl0_1 rwl0   rwl0_1 {rwl_ohm/8}
rrwl0_2 rwl0_1 rwl0_2 {rwl_ohm/8}
rrwl0_3 rwl0_2 rwl0_3 {rwl_ohm/8}
rrwl0_4 rwl0_3 rwl0_4 {rwl_ohm/8}
rrwl0_5 rwl0_4 rwl0_5 {rwl_ohm/8}
rrwl0_6 rwl0_5 rwl0_6 {rwl_ohm/8}
rrwl0_7 rwl0_6 rwl0_7 {rwl_ohm/8}
rrwl0_8 rwl0_7 rwl0_8 {rwl_ohm/8}
crwl0_1 rwl0_1 vss {rwl_load_ff*1f/8}
crwl0_2 rwl0_2 vss {rwl_load_ff*1f/8}
crwl0_3 rwl0_3 vss {rwl_load_ff*1f/8}
crwl0_4 rwl0_4 vss {rwl_load_ff*1f/8}
crwl0_5 rwl0_5 vss {rwl_load_ff*1f/8}
crwl0_6 rwl0_6 vss {rwl_load_ff*1f/8}
crwl0_7 rwl0_7 vss {rwl_load_ff*1f/8}
crwl0_8 rwl0_8 vss {rwl_load_ff*1f/8}
rrwl1_1 rwl1   rwl1_1 {rwl_ohm/8}
rrwl1_2 rwl1_1 rwl1_2 {rwl_ohm/8}
rrwl1_3 rwl1_2 rwl1_3 {rwl_ohm/8}
rrwl1_4 rwl1_3 rwl1_4 {rwl_ohm/8}
rrwl1_5 rwl1_4 rwl1_5 {rwl_ohm/8}
rrwl1_6 rwl1_5 rwl1_6 {rwl_ohm/8}
rrwl1_7 rwl1_6 rwl1_7 {rwl_ohm/8}
rrwl1_8 rwl1_7 rwl1_8 {rwl_ohm/8}
crwl1_1 rwl1_1 vss {rwl_load_ff*1f/8}
crwl1_2 rwl1_2 vss {rwl_load_ff*1f/8}
crwl1_3 rwl1_3 vss {rwl_load_ff*1f/8}
crwl1_4 rwl1_4 vss {rwl_load_ff*1f/8}
crwl1_5 rwl1_5 vss {rwl_load_ff*1f/8}
crwl1_6 rwl1_6 vss {rwl_load_ff*1f/8}
crwl1_7 rwl1_7 vss {rwl_load_ff*1f/8}
crwl1_8 rwl1_8 vss {rwl_load_ff*1f/8}

* ------------------------------------------------------------------------------
* Column 31: far cells, read bitline and periphery
* ------------------------------------------------------------------------------
* Both cells sit at the far end of rbl. The write drivers hold wbl and wblb
* high outside writes.
xfar1   wwl0 rwl0_8 vdd vdd rbl_8 vdd vss cell8t_chosen
xfar0   wwl1 rwl1_8 vdd vdd rbl_8 vdd vss cell8t_chosen
.ic v(xfar1.xcell.q)={vdd} v(xfar1.xcell.qb)=0 v(xfar0.xcell.q)=0 v(xfar0.xcell.qb)={vdd}

rrbl1   rbl   rbl_1 {rbl_ohm/8}
rrbl2   rbl_1 rbl_2 {rbl_ohm/8}
rrbl3   rbl_2 rbl_3 {rbl_ohm/8}
rrbl4   rbl_3 rbl_4 {rbl_ohm/8}
rrbl5   rbl_4 rbl_5 {rbl_ohm/8}
rrbl6   rbl_5 rbl_6 {rbl_ohm/8}
rrbl7   rbl_6 rbl_7 {rbl_ohm/8}
rrbl8   rbl_7 rbl_8 {rbl_ohm/8}
crbl1   rbl_1 vss {rbl_load_ff*1f/8}
crbl2   rbl_2 vss {rbl_load_ff*1f/8}
crbl3   rbl_3 vss {rbl_load_ff*1f/8}
crbl4   rbl_4 vss {rbl_load_ff*1f/8}
crbl5   rbl_5 vss {rbl_load_ff*1f/8}
crbl6   rbl_6 vss {rbl_load_ff*1f/8}
crbl7   rbl_7 vss {rbl_load_ff*1f/8}
crbl8   rbl_8 vss {rbl_load_ff*1f/8}

xpre    pre_n pre_dly park park_dly rbl vdd vss precharge
xsense  rbl le dout vdd vss sense
xload   dout vss vss vdrv vdrv dout_b sky130_fd_sc_hd__inv_1
cdout   dout vss 10f

.save v(clk) v(rwlen_g0) v(le) v(pre_n) v(rwl0_8) v(rbl) v(rbl_8) v(dout) v(vdd)

* KLU runs about twice as fast as the default solver here
.options klu

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 2p 18.5n 0 20p
let supply = v(vdd)[0]
let half = 0.5 * supply
let trip = 0.75 * supply
let high = 0.9 * supply
let ready = 0.95 * supply

meas tran t_clk   when v(clk)=half rise=3
meas tran t_feet  when v(rwlen_g0)=half rise=1 from=14n
meas tran t_pre   when v(pre_n)=half rise=1 from=14n
meas tran t_le    when v(le)=half rise=1 from=14n
meas tran t_rwl   when v(rwl0_8)=half rise=1 from=14n
meas tran t_trip  when v(rbl)=trip fall=1 from=14n
meas tran t_dout  when v(dout)=high rise=1 from=14n
meas tran t_ready when v(rbl_8)=ready rise=1 from=13n
meas tran rbl_peak max v(rbl) from=13n to=t_rwl
meas tran dout0_v find v(dout) at=9.9n
meas tran dout1_v find v(dout) at=18.4n

* A read that gave the wrong value is no read: the figure is then divided by
* zero, which fails the run.
let read_ok = 1
if dout0_v > 0.1 * supply or dout1_v < high
  let read_ok = 0
end
let t_read_ns = 1e9 * (t_dout - t_clk) / read_ok
let t_stage_tree_ns     = 1e9 * (t_feet - t_clk)
let t_stage_wordline_ns = 1e9 * (t_rwl - t_feet)
let t_stage_bitline_ns  = 1e9 * (t_trip - t_rwl)
let t_stage_sense_ns    = 1e9 * (t_dout - t_trip)
let t_pre_to_rwl_ps     = 1e12 * (t_rwl - t_pre)
let t_le_to_rwl_ps      = 1e12 * (t_rwl - t_le)
let t_rbl_ready_ns      = 1e9 * (t_ready - t_clk)
let rbl_over_mv         = 1e3 * (rbl_peak - supply)
echo "t_read_ns = $&t_read_ns"
echo "t_stage_tree_ns = $&t_stage_tree_ns"
echo "t_stage_wordline_ns = $&t_stage_wordline_ns"
echo "t_stage_bitline_ns = $&t_stage_bitline_ns"
echo "t_stage_sense_ns = $&t_stage_sense_ns"
echo "t_pre_to_rwl_ps = $&t_pre_to_rwl_ps"
echo "t_le_to_rwl_ps = $&t_le_to_rwl_ps"
echo "t_rbl_ready_ns = $&t_rbl_ready_ns"
echo "rbl_over_mv = $&rbl_over_mv"
.endc
.end
