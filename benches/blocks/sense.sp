sense block bench
* ==============================================================================
* sense.sp  Sense trip point, read delay, hold and leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The clock rises at 5, 10, 15 ... ns and falls at 2.5, 7.5, 12.5 ... ns, and
* the controller moves its outputs tlogic after an edge. The read wordline is
* modelled as in the precharge bench.
.param edge   = 100p
.param rowon  = {3*tlogic + 0.05n}
.param rowoff = {2*tlogic + 0.09n}
.param fall1  = {2.5n + tlogic}
.param rise1  = {5.0n + tlogic}
.param fall2  = {7.5n + tlogic}
.param rise2  = {10.0n + tlogic}
.param fall3  = {12.5n + tlogic}
.param fall4  = {17.5n + tlogic}
.param rise5  = {20.0n + tlogic}
.param fall5  = {22.5n + tlogic}
.param fall6  = {27.5n + tlogic}
.param rise7  = {30.0n + tlogic}
.param fall7  = {32.5n + tlogic}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vsense vdd_sense 0  {vdd}
Vpre   vdd_pre   0  {vdd}
Vcell  vdd_cell  0  {vdd}
Vbuf   vdd_buf   0  {vdd}
Vtrip  vdd_trip  0  {vdd}
Vtime  vdd_time  0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Cycles from 5 ns: read 0, read 1, write, read 0, idle, read 1, then idle.
* The read of 0 at 20 ns is followed by idle so that park rises as le falls.
Vpre_n pre_n_src 0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0  {rise1} 0  {rise1+edge} {vdd}
+                      {fall2} {vdd}  {fall2+edge} 0  {rise2} 0  {rise2+edge} {vdd}
+                      {fall3} {vdd}  {fall3+edge} 0  {rise5} 0  {rise5+edge} {vdd}
+                      {fall6} {vdd}  {fall6+edge} 0  {rise7} 0  {rise7+edge} {vdd})
Vpark  park_src  0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0  {fall5} 0  {fall5+edge} {vdd}
+                      {fall6} {vdd}  {fall6+edge} 0  {fall7} 0  {fall7+edge} {vdd})
Vle    le_src    0  pwl(0 0  {rise1} 0  {rise1+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0
+                      {rise2} 0  {rise2+edge} {vdd}  {fall3} {vdd}  {fall3+edge} 0
+                      {rise5} 0  {rise5+edge} {vdd}  {fall5} {vdd}  {fall5+edge} 0
+                      {rise7} 0  {rise7+edge} {vdd}  {fall7} {vdd}  {fall7+edge} 0)
Vrwl   rwl_src   0  pwl(0 0  {rise1+rowon} 0  {rise1+rowon+edge} {vdd}  {fall2+rowoff} {vdd}  {fall2+rowoff+edge} 0
+                      {rise2+rowon} 0  {rise2+rowon+edge} {vdd}  {fall3+rowoff} {vdd}  {fall3+rowoff+edge} 0
+                      {rise5+rowon} 0  {rise5+rowon+edge} {vdd}  {fall5+rowoff} {vdd}  {fall5+rowoff+edge} 0
+                      {rise7+rowon} 0  {rise7+rowon+edge} {vdd}  {fall7+rowoff} {vdd}  {fall7+rowoff+edge} 0)

* Stored value of the far cell, changed in low phases only. qlast is the
* value of the last read, which the control block flips for the second
* standby run.
.param qlast = 1
Vq     q 0  pwl(0 0  {fall2} 0  {fall2+edge} {vdd}  {fall4} {vdd}  {fall4+edge} 0  {fall6} 0  {fall6+edge} {qlast*vdd})

* Controller output buffers, each loaded by the other 31 columns and wire
Xbpre  pre_n_src 0 0 vdd_buf vdd_buf pre_n sky130_fd_sc_hd__buf_8
Xbpark park_src  0 0 vdd_buf vdd_buf park  sky130_fd_sc_hd__buf_8
Xble   le_src    0 0 vdd_buf vdd_buf le    sky130_fd_sc_hd__buf_8
Xbrwl  rwl_src   0 0 vdd_buf vdd_buf rwl   sky130_fd_sc_hd__buf_4
Cpre_n pre_n 0  150f
Cpark  park  0  150f
Cle    le    0  120f
Crwl   rwl   0  40f

* Shared delays, as placed once for the 32 columns
Xtime  pre_n park 0 pre_dly park_dly wen_dly vdd_time 0 coltiming
Cpre_dly  pre_dly  0  78f
Cpark_dly park_dly 0  76f

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
Xsense rbl le dout vdd_sense 0 sense
Xpre   pre_n pre_dly park park_dly rbl vdd_pre 0 precharge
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

* Far read stack
Xracc  rbl_far rwl stack 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdrv  stack q 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Trip point copy
* ------------------------------------------------------------------------------
* A second sense with le tied high and rbl on a swept source.
Vrbl   rbl_dc 0  0
Xtrip  rbl_dc vdd_trip dout_dc vdd_trip 0 sense
Xtload dout_dc 0 0 vdd_trip vdd_trip dout_dc_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(rbl) v(rbl_far) v(dout) v(dout_dc) v(vdd_trip) v(vdd_sense) i(Vsense)

.control
dc Vrbl 0 2 1m
let vsup = v(vdd_trip)[0]
let half = vsup / 2
let sense_trip = -1
meas dc sense_trip when v(dout_dc)=$&half fall=1
set trip = $&sense_trip

tran 2p 35n

let vsup = v(vdd_sense)[0]
let half = vsup / 2
let low  = vsup / 10
let high = vsup * 0.9
let errors = 0

* rbl crossing the trip point to dout at half supply
let trip_to_dout = -1
let trip_to_dout_idle = -1
meas tran trip_to_dout      trig v(rbl) val=$trip fall=1 td=10n targ v(dout) val=$&half rise=1 td=10n
meas tran trip_to_dout_idle trig v(rbl) val=$trip fall=1 td=30n targ v(dout) val=$&half rise=1 td=30n
meas tran dout_valid        when v(dout)=$&half rise=1 td=10n
let clock_to_dout = dout_valid - 10n

* dout after each read and through the following cycles
meas tran first_read0 find v(dout) at=7.4n
meas tran read1_min   min v(dout) from=12.6n to=20n
meas tran read0_end   find v(dout) at=22.4n
meas tran read0_max   max v(dout) from=22.4n to=30n
meas tran idle1_min   min v(dout) from=32.6n to=35n
meas tran rbl_read0   min v(rbl)  from=20n   to=22.5n
let sense_trip = $trip
let trip_fraction = sense_trip / vsup
let read0_margin = rbl_read0 - sense_trip

if sense_trip < 0 or trip_to_dout < 0 or trip_to_dout_idle < 0
  let errors = errors + 1
end
if read1_min < high or idle1_min < high
  let errors = errors + 1
end
if first_read0 > low or read0_end > low or read0_max > low
  let errors = errors + 1
end

echo "sense_trip = $&sense_trip"
echo "trip_fraction = $&trip_fraction"
echo "trip_to_dout = $&trip_to_dout"
echo "trip_to_dout_idle = $&trip_to_dout_idle"
echo "clock_to_dout = $&clock_to_dout"
echo "read0_margin = $&read0_margin"
echo "hold_read1_min = $&read1_min"
echo "hold_read0_max = $&read0_max"
echo "hold_idle1_min = $&idle1_min"
echo "sense_errors = $&errors"

* standby leakage
* Floating stack nodes in the latch take microseconds to settle even at
* ff, so leakage comes from long runs with coarse steps, once for each
* value held on dout.
tran 20p 5u 0 5n
meas tran isense avg i(Vsense) from=4.8u to=5u
meas tran dout_end find v(dout) at=5u
let leak_sense_dout1 = -isense
let standby_errors = 0
if dout_end < v(vdd_sense)[0] * 0.9
  let standby_errors = 1
end
echo "leak_sense_dout1 = $&leak_sense_dout1"
set held_errors = $&standby_errors

alterparam qlast = 0
reset
tran 20p 5u 0 5n
meas tran isense avg i(Vsense) from=4.8u to=5u
meas tran dout_end find v(dout) at=5u
let leak_sense_dout0 = -isense
let standby_errors = $held_errors
if dout_end > v(vdd_sense)[0] * 0.1
  let standby_errors = standby_errors + 1
end
echo "leak_sense_dout0 = $&leak_sense_dout0"
echo "sense_standby_errors = $&standby_errors"
.endc

.end
