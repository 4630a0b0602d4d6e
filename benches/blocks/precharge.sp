precharge block bench
* ==============================================================================
* precharge.sp  Precharge and park delays, recovery and leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The clock rises at 5, 10, 15 ... ns and falls at 2.5, 7.5, 12.5 ... ns. The
* controller moves its outputs tlogic after an edge. The read wordline is a
* buffer whose source lags the controller in proportion to tlogic. At ff it
* rises about 0.3 ns after pre_n and is below 10% about 0.25 ns after pre_n
* falls, the latest fall expected there.
.param edge   = 100p
.param fall1  = {2.5n + tlogic}
.param rise2  = {5.0n + tlogic}
.param fall2  = {7.5n + tlogic}
.param rise3  = {10.0n + tlogic}
.param fall3  = {12.5n + tlogic}
.param rowon  = {3*tlogic + 0.05n}
.param rowoff = {2*tlogic + 0.09n}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vpre   vdd_pre   0  {vdd}
Vsense vdd_sense 0  {vdd}
Vcell  vdd_cell  0  {vdd}
Vtime  vdd_time  0  {vdd}
Vbuf   vdd_buf   0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Idle, then enable just after the fall at 2.5 ns so that rbl is precharged
* from ground, two reads of a stored 1, and idle again from 12.5 ns.
Vpre_n pre_n_src 0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0
+                      {rise2} 0  {rise2+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0
+                      {rise3} 0  {rise3+edge} {vdd})
Vpark  park_src  0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0  {fall3} 0  {fall3+edge} {vdd})
Vle    le_src    0  pwl(0 0  {rise2} 0  {rise2+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0
+                      {rise3} 0  {rise3+edge} {vdd}  {fall3} {vdd}  {fall3+edge} 0)
Vrwl   rwl_src   0  pwl(0 0  {rise2+rowon} 0  {rise2+rowon+edge} {vdd}
+                      {fall2+rowoff} {vdd}  {fall2+rowoff+edge} 0
+                      {rise3+rowon} 0  {rise3+rowon+edge} {vdd}
+                      {fall3+rowoff} {vdd}  {fall3+rowoff+edge} 0)

* Controller output buffers
Xbpre  pre_n_src 0 0 vdd_buf vdd_buf pre_n sky130_fd_sc_hd__buf_8
Xbpark park_src  0 0 vdd_buf vdd_buf park  sky130_fd_sc_hd__buf_8
Xble   le_src    0 0 vdd_buf vdd_buf le    sky130_fd_sc_hd__buf_8
Xbrwl  rwl_src   0 0 vdd_buf vdd_buf rwl   sky130_fd_sc_hd__buf_4

* Shared delays, as placed once for the 32 columns
Xtime  pre_n park 0 pre_dly park_dly wen_dly vdd_time 0 coltiming

* Other 31 columns and 17 fF of wire on each line. Per-column input
* charge at tt: pre_n 2.5 fF, pre_dly 2.0 fF, park 1.8 fF, park_dly 1.9 fF.
Cpre_n    pre_n    0  95f
Cpre_dly  pre_dly  0  78f
Cpark     park     0  74f
Cpark_dly park_dly 0  76f
Cle       le       0  120f
Crwl      rwl      0  40f

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
Xpre   pre_n pre_dly park park_dly rbl vdd_pre 0 precharge
Xsense rbl le dout vdd_sense 0 sense
Xload  dout 0 0 vdd_cell vdd_cell dout_n sky130_fd_sc_hd__inv_1
Cdout  dout 0  10f

* rbl: 55 fF and 1 kOhm in 8 segments
Rb1    rbl   rbl1  125
Rb2    rbl1  rbl2  125
Rb3    rbl2  rbl3  125
Rb4    rbl3  rbl4  125
Rb5    rbl4  rbl5  125
Rb6    rbl5  rbl6  125
Rb7    rbl6  rbl7  125
Rb8    rbl7  rbl_far 125
Cb1    rbl1  0  6.875f
Cb2    rbl2  0  6.875f
Cb3    rbl3  0  6.875f
Cb4    rbl4  0  6.875f
Cb5    rbl5  0  6.875f
Cb6    rbl6  0  6.875f
Cb7    rbl7  0  6.875f
Cb8    rbl_far 0 6.875f

* Far read stack storing 1
Xracc  rbl_far rwl stack 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdrv  stack vdd_cell 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(pre_n) v(pre_dly) v(park) v(park_dly) v(rwl) v(rbl) v(rbl_far) v(dout) v(vdd_pre)
+     v(xpre.pre_gate) v(xpre.park_gate) i(Vpre)

.control
tran 2p 20n

let vsup = v(vdd_pre)[0]
let half = vsup / 2
let low  = vsup / 10
let high = vsup * 0.9
let errors = 0

* precharge device, gate at 90% of supply counts as on or off
let pre_turn_on = -1
let pre_turn_off = -1
meas tran pre_turn_on  trig v(pre_n) val=half fall=2 targ v(xpre.pre_gate) val=high fall=2
meas tran pre_turn_off trig v(pre_n) val=half rise=1 targ v(xpre.pre_gate) val=high rise=1

* park device, gate at 10% of supply counts as on or off
let park_turn_on = -1
let park_turn_off = -1
meas tran park_turn_on  trig v(park) val=half rise=1 targ v(xpre.park_gate) val=low rise=1
meas tran park_turn_off trig v(park) val=half fall=1 targ v(xpre.park_gate) val=low fall=1

* rbl from ground after idle, from pre_n and from the clock fall
let pre_from_ground = -1
let pre_from_ground_far = -1
meas tran pre_from_ground     trig v(pre_n) val=half fall=1 targ v(rbl)     val=high rise=1
meas tran pre_from_ground_far trig v(pre_n) val=half fall=1 targ v(rbl_far) val=high rise=1
meas tran rbl_ready_far when v(rbl_far)=high rise=1
let pre_from_clock_far = rbl_ready_far - 2.5n

* modelled wordline against the precharge device on both edges
let pre_off_before_rwl = -1
let rwl_low_before_pre = -1
meas tran pre_off_before_rwl trig v(xpre.pre_gate) val=high rise=1 targ v(rwl) val=low rise=1
meas tran rwl_fall_after_pre_n trig v(pre_n) val=half fall=2 targ v(rwl) val=low fall=1
meas tran rwl_low_before_pre trig v(rwl) val=low fall=1 targ v(xpre.pre_gate) val=high fall=2

meas tran rbl_idle max v(rbl) from=18n to=20n

if pre_turn_on < 0 or pre_turn_off < 0 or park_turn_on < 0 or park_turn_off < 0
  let errors = errors + 1
end
if pre_from_ground < 0 or pre_from_ground_far < 0 or pre_from_clock_far > 2.5n
  let errors = errors + 1
end
if pre_off_before_rwl < 0 or rwl_low_before_pre < 0
  let errors = errors + 1
end
if rbl_idle > low
  let errors = errors + 1
end

echo "pre_turn_on = $&pre_turn_on"
echo "pre_turn_off = $&pre_turn_off"
echo "park_turn_on = $&park_turn_on"
echo "park_turn_off = $&park_turn_off"
echo "pre_from_ground = $&pre_from_ground"
echo "pre_from_ground_far = $&pre_from_ground_far"
echo "pre_from_clock_far = $&pre_from_clock_far"
echo "pre_off_before_rwl = $&pre_off_before_rwl"
echo "rwl_fall_after_pre_n = $&rwl_fall_after_pre_n"
echo "rwl_low_before_pre = $&rwl_low_before_pre"
echo "precharge_errors = $&errors"

* standby leakage, rbl parked low
* Floating stack nodes take microseconds to settle even at ff, so leakage
* comes from a long run with coarse steps.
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
