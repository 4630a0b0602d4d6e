precharge block bench
* ==============================================================================
* precharge.sp  Precharge and park timing, overshoot and leakage
* ==============================================================================

.include build/macro/nectile_loads.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The clock rises at 5, 10 and 15 ns and falls 2.5 ns later. en rises 2.0 ns
* before the first edge, reads at 5 and 10 ns discharge rbl, and the cycle at
* 15 ns is idle.
*
* After idle the pre_n and park sources start tlogic ahead of the 0.8 ns
* that the controller takes from en, so that the buses cross half supply
* about 0.8 ns after en (pre_n_after_en).
*
* pre_n and le rise tlogic after a rising edge. After a fall the le source
* starts tlogic after the edge, and the pre_n bus falls with the later of le
* and the controller's pre_n, whose bound is a line through tlogic (0.80 ns
* at ss, 0.10 ns at ff). park rises tlogic after the fall that ends the last
* read. The read wordline source follows pre_n by rowon and le by rowoff.
.param edge      = 100p
.param en_rise   = 3.0n
.param idle_end  = {en_rise + 0.8n - tlogic}
.param rise1     = {5.0n + tlogic}
.param fall1     = {7.5n + tlogic}
.param rise2     = {10.0n + tlogic}
.param fall2     = {12.5n + tlogic}
.param pre_bound = {max(5*tlogic - 0.2n, tlogic)}
.param pre_fall1 = {7.5n + pre_bound}
.param rowon     = {3*tlogic + 0.05n}
.param rowoff    = {2*tlogic + 0.09n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vpre   vdd_pre   0  {vdd}
Vsense vdd_sense 0  {vdd}
Vcell  vdd_cell  0  {vdd}
Vtime  vdd_time  0  {vdd}
Vbuf   vdd_buf   0  {vdd}
Vload  vdd_load  0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
Vpre_n pre_n_src 0  pwl(0 {vdd}  {idle_end} {vdd}  {idle_end+edge} 0
+                      {rise1} 0  {rise1+edge} {vdd}  {pre_fall1} {vdd}  {pre_fall1+edge} 0
+                      {rise2} 0  {rise2+edge} {vdd})
Vpark  park_src  0  pwl(0 {vdd}  {idle_end} {vdd}  {idle_end+edge} 0  {fall2} 0  {fall2+edge} {vdd})
Vle    le_src    0  pwl(0 0  {rise1} 0  {rise1+edge} {vdd}  {fall1} {vdd}  {fall1+edge} 0
+                      {rise2} 0  {rise2+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0)
Vrwl   rwl_src   0  pwl(0 0  {rise1+rowon} 0  {rise1+rowon+edge} {vdd}
+                      {fall1+rowoff} {vdd}  {fall1+rowoff+edge} 0
+                      {rise2+rowon} 0  {rise2+rowon+edge} {vdd}
+                      {fall2+rowoff} {vdd}  {fall2+rowoff+edge} 0)

* Bus drivers
Xbpre  pre_n_src 0 0 vdd_buf vdd_buf pre_n sky130_fd_sc_hd__buf_8
Xbpark park_src  0 0 vdd_buf vdd_buf park  sky130_fd_sc_hd__buf_8
Xble   le_src    0 0 vdd_buf vdd_buf sense_le sky130_fd_sc_hd__buf_8
Xbrwl  rwl_src   0 0 vdd_buf vdd_buf rwl   sky130_fd_sc_hd__buf_4

* Shared delays, as placed once for the 32 columns
Xtime  sense_le park 0 pre_dly park_dly wen_dly vdd_time 0 coltiming

* Other 31 columns and 17 fF of wire on each bus. Per-column input charge at
* tt over a full swing: pre_n 3.1 fF, pre_dly 3.4 fF, park 2.6 fF, park_dly
* 1.9 fF.
Cpre_n    pre_n    0  113f
Cpre_dly  pre_dly  0  122f
Cpark     park     0  98f
Cpark_dly park_dly 0  76f
Cle       sense_le 0  120f

* ------------------------------------------------------------------------------
* Read wordline
* ------------------------------------------------------------------------------
* Extracted load of the 63 other cells and the far cell's own wire in 8
* segments of 37.5 Ohm. The far cell's gate is the read stack below.
.param rwl_seg = {rwl_load_ff * 1f / 8}
Rw1    rwl   rwl1  37.5
Rw2    rwl1  rwl2  37.5
Rw3    rwl2  rwl3  37.5
Rw4    rwl3  rwl4  37.5
Rw5    rwl4  rwl5  37.5
Rw6    rwl5  rwl6  37.5
Rw7    rwl6  rwl7  37.5
Rw8    rwl7  rwl_far 37.5
Cw1    rwl1  0  {rwl_seg}
Cw2    rwl2  0  {rwl_seg}
Cw3    rwl3  0  {rwl_seg}
Cw4    rwl4  0  {rwl_seg}
Cw5    rwl5  0  {rwl_seg}
Cw6    rwl6  0  {rwl_seg}
Cw7    rwl7  0  {rwl_seg}
Cw8    rwl_far 0 {rwl_seg + 1.32f}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
Xpre   pre_n pre_dly park park_dly rbl vdd_pre 0 precharge
Xsense rbl sense_le dout vdd_sense 0 sense
Xload  dout 0 0 vdd_cell vdd_cell dout_n sky130_fd_sc_hd__inv_1
Cdout  dout 0  10f

* rbl: extracted load of the 63 other cells and the far cell's own wire,
* 400 Ohm in 8 segments
.param rbl_seg = {rbl_load_ff * 1f / 8}
Rb1    rbl   rbl1  50
Rb2    rbl1  rbl2  50
Rb3    rbl2  rbl3  50
Rb4    rbl3  rbl4  50
Rb5    rbl4  rbl5  50
Rb6    rbl5  rbl6  50
Rb7    rbl6  rbl7  50
Rb8    rbl7  rbl_far 50
Cb1    rbl1  0  {rbl_seg}
Cb2    rbl2  0  {rbl_seg}
Cb3    rbl3  0  {rbl_seg}
Cb4    rbl4  0  {rbl_seg}
Cb5    rbl5  0  {rbl_seg}
Cb6    rbl6  0  {rbl_seg}
Cb7    rbl7  0  {rbl_seg}
Cb8    rbl_far 0 {rbl_seg + 0.72f}

* Far read stack storing 1
Xracc  rbl_far rwl_far stack 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdrv  stack vdd_cell 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Loads of the block
* ------------------------------------------------------------------------------
* A copy that is off as in a read has its rbl swept from supply to 70% of it,
* and the charge drawn gives the capacitance that the block adds to rbl.
* Four more copies each take one input through a full swing, the others
* held where they sit before that input's edge.
Vsweep  rbl_sweep 0  pwl(0 {vdd}  1n {vdd}  2n {0.7*vdd})
Vpin_n  pin_n     0  pwl(0 0  1n 0  2n {vdd})
Vpin_d  pin_d     0  pwl(0 0  1n 0  2n {vdd})
Vpin_p  pin_p     0  pwl(0 0  1n 0  2n {vdd})
Vpin_q  pin_q     0  pwl(0 0  1n 0  2n {vdd})
Xsweep  vdd_load vdd_load 0 0 rbl_sweep vdd_load 0 precharge
Xpin_n  pin_n 0 0 0 rbl_pin_n vdd_load 0 precharge
Xpin_d  0 pin_d 0 0 rbl_pin_d vdd_load 0 precharge
Xpin_p  vdd_load vdd_load pin_p vdd_load rbl_pin_p vdd_load 0 precharge
Xpin_q  vdd_load vdd_load vdd_load pin_q rbl_pin_q vdd_load 0 precharge

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(pre_n) v(pre_dly) v(park) v(park_dly) v(sense_le) v(rwl_far) v(rbl) v(rbl_far) v(dout)
+     v(vdd_pre) v(xpre.pre_gate) v(xpre.park_gate) i(Vpre) i(Vsweep) i(Vpin_n) i(Vpin_d)
+     i(Vpin_p) i(Vpin_q)

.control
tran 2p 20n

let vsup = v(vdd_pre)[0]
let half = vsup / 2
let low  = vsup / 10
let high = vsup * 0.9
let ready = vsup * 0.95
let errors = 0

* precharge gate at 90% of supply, park gate at 10%, count as on or off
let pre_turn_off = -1
meas tran pre_turn_off trig v(pre_n) val=$&half rise=1 targ v(xpre.pre_gate) val=$&high rise=1

* Precharge after idle
* Both devices are on between the precharge gate leaving 90% of supply and
* the park gate falling through 10%.
meas tran pre_on_idle when v(xpre.pre_gate)=$&high fall=1
meas tran park_off_idle when v(xpre.park_gate)=$&low fall=1
meas tran rbl_ready_idle when v(rbl_far)=$&ready rise=1
meas tran pre_n_idle when v(pre_n)=$&half fall=1
let pre_n_after_en = pre_n_idle - 3n
let pre_after_idle = rbl_ready_idle - 5n
let overlap = park_off_idle - pre_on_idle

* Precharge after a discharging read
meas tran rbl_far_edge find v(rbl_far) at=10n
let rbl_ready_read = rbl_far_edge / vsup

* Overshoot at each wordline rise
meas tran rwl_up1 when v(rwl_far)=$&low rise=1
meas tran rwl_up2 when v(rwl_far)=$&low rise=2
meas tran rbl_up1 find v(rbl) at=$&rwl_up1
meas tran rbl_up2 find v(rbl) at=$&rwl_up2
meas tran far_up1 find v(rbl_far) at=$&rwl_up1
meas tran far_up2 find v(rbl_far) at=$&rwl_up2
let rbl_top = rbl_up1
if rbl_up2 > rbl_top
  let rbl_top = rbl_up2
end
if far_up1 > rbl_top
  let rbl_top = far_up1
end
if far_up2 > rbl_top
  let rbl_top = far_up2
end
let rbl_over_mv = (rbl_top - vsup) * 1000

* Falling edge after the first read
meas tran rwl_down1 when v(rwl_far)=$&low fall=1
meas tran le_down1 when v(sense_le)=$&low fall=1
meas tran le_half1 when v(sense_le)=$&half fall=1
let le_after_fall = le_half1 - 7.5n
meas tran pre_dly_down1 when v(pre_dly)=$&half fall=1 td=7.5n
meas tran pre_on_read when v(xpre.pre_gate)=$&high fall=2
let rwl_low_before_pre = pre_on_read - rwl_down1
let rwl_low_before_pre_dly = pre_dly_down1 - rwl_down1
let le_low_before_pre = pre_on_read - le_down1

* Falling edge after the second read, idle next
meas tran le_down2 when v(sense_le)=$&low fall=2
meas tran park_on when v(xpre.park_gate)=$&low rise=1
let le_low_before_park = park_on - le_down2

* modelled wordline against the precharge turn-off
let pre_off_before_rwl = -1
meas tran pre_off_before_rwl trig v(xpre.pre_gate) val=$&high rise=1 targ v(rwl_far) val=$&low rise=1

meas tran rbl_idle max v(rbl) from=18n to=20n

* loads, in fF
meas tran sweep_charge integ i(Vsweep) from=1n to=2n
meas tran pin_n_charge integ i(Vpin_n) from=1n to=2n
meas tran pin_d_charge integ i(Vpin_d) from=1n to=2n
meas tran pin_p_charge integ i(Vpin_p) from=1n to=2n
meas tran pin_q_charge integ i(Vpin_q) from=1n to=2n
let precharge_rbl_ff = sweep_charge / (0.3 * vsup) * 1e15
let pin_pre_n_ff = -pin_n_charge / vsup * 1e15
let pin_pre_dly_ff = -pin_d_charge / vsup * 1e15
let pin_park_ff = -pin_p_charge / vsup * 1e15
let pin_park_dly_ff = -pin_q_charge / vsup * 1e15

if pre_after_idle > 0 or rbl_ready_read < 0.95 or pre_turn_off < 0 or pre_off_before_rwl < 0
  let errors = errors + 1
end
if le_low_before_pre < 0 or le_low_before_park < 0 or rwl_low_before_pre < 100p
  let errors = errors + 1
end
if abs(rbl_over_mv) > 20 or rbl_idle > low
  let errors = errors + 1
end

echo "pre_turn_off = $&pre_turn_off"
echo "pre_off_before_rwl = $&pre_off_before_rwl"
echo "pre_n_after_en = $&pre_n_after_en"
echo "pre_after_idle = $&pre_after_idle"
echo "park_pre_overlap = $&overlap"
echo "rbl_ready_read = $&rbl_ready_read"
echo "rbl_over_mv = $&rbl_over_mv"
echo "le_after_fall = $&le_after_fall"
echo "rwl_low_before_pre = $&rwl_low_before_pre"
echo "rwl_low_before_pre_dly = $&rwl_low_before_pre_dly"
echo "le_low_before_pre = $&le_low_before_pre"
echo "le_low_before_park = $&le_low_before_park"
echo "precharge_rbl_ff = $&precharge_rbl_ff"
echo "pin_pre_n_ff = $&pin_pre_n_ff"
echo "pin_pre_dly_ff = $&pin_pre_dly_ff"
echo "pin_park_ff = $&pin_park_ff"
echo "pin_park_dly_ff = $&pin_park_dly_ff"
echo "precharge_errors = $&errors"

* standby leakage, rbl parked low
* Floating stack nodes take microseconds to settle even at ff, so leakage
* comes from a long run with coarse steps. gmin is lowered because its
* default puts tens of pA through the junctions of this block.
option gmin=1e-15
tran 20p 5u 0 5n
meas tran ipre avg i(Vpre) from=4.8u to=5u
meas tran rbl_end find v(rbl) at=5u
let leak_precharge = -ipre
let standby_errors = 0
if rbl_end > v(vdd_pre)[0] * 0.1
  let standby_errors = 1
end
echo "leak_precharge = $&leak_precharge"
echo "precharge_standby_errors = $&standby_errors"
.endc

.end
