sense block bench
* ==============================================================================
* sense.sp  Sense trip point, read delay, hold and leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The clock rises at 5, 10, 15 ... ns and falls at 2.5, 7.5, 12.5 ... ns, and
* the controller moves pre_n and park tlogic after an edge. le comes from the
* clock gate at the array edge and the far read wordline rises with it. Their
* lags are 0.75 ns and 0.25 ns at ss and 0.30 ns and 0.10 ns at ff, and the
* corner is told from tlogic.
.param edge    = 100p
.param le_lag  = {tlogic > 0.1n ? 0.75n : 0.30n}
.param le_tail = {tlogic > 0.1n ? 0.25n : 0.10n}
.param fall1   = {2.5n + tlogic}
.param fall2   = {7.5n + tlogic}
.param fall3   = {12.5n + tlogic}
.param fall4   = {17.5n + tlogic}
.param fall5   = {22.5n + tlogic}
.param fall6   = {27.5n + tlogic}
.param fall7   = {32.5n + tlogic}
.param rise1   = {5.0n + tlogic}
.param rise2   = {10.0n + tlogic}
.param rise3   = {15.0n + tlogic}
.param rise4   = {20.0n + tlogic}
.param rise6   = {30.0n + tlogic}
.param open1   = {5.0n + le_lag - edge/2}
.param open2   = {10.0n + le_lag - edge/2}
.param open3   = {15.0n + le_lag - edge/2}
.param open4   = {20.0n + le_lag - edge/2}
.param open6   = {30.0n + le_lag - edge/2}
.param close1  = {7.5n + le_tail - edge/2}
.param close2  = {12.5n + le_tail - edge/2}
.param close3  = {17.5n + le_tail - edge/2}
.param close4  = {22.5n + le_tail - edge/2}
.param close6  = {32.5n + le_tail - edge/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vsense vdd_sense 0  {vdd}
Vpre   vdd_pre   0  {vdd}
Vcell  vdd_cell  0  {vdd}
Vbuf   vdd_buf   0  {vdd}
Vtrip  vdd_trip  0  {vdd}
Vtime  vdd_time  0  {vdd}
Vidle0 vdd_idle0 0  {vdd}
Vidle1 vdd_idle1 0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reads at 5, 10, 15 and 20 ns of 0, 1, 1 and 0, idle at 25 ns, a read of
* qlast at 30 ns, then idle. The read at 10 ns times the stage from a 0, the
* one at 15 ns shows the dip of a 1 kept, and the one at 20 ns times the hold
* and the read of a 0.
Vpre_n pre_n_src 0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0  {rise1} 0  {rise1+edge} {vdd}
+                      {fall2} {vdd}  {fall2+edge} 0  {rise2} 0  {rise2+edge} {vdd}
+                      {fall3} {vdd}  {fall3+edge} 0  {rise3} 0  {rise3+edge} {vdd}
+                      {fall4} {vdd}  {fall4+edge} 0  {rise4} 0  {rise4+edge} {vdd}
+                      {fall6} {vdd}  {fall6+edge} 0  {rise6} 0  {rise6+edge} {vdd})
Vpark  park_src  0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0  {fall5} 0  {fall5+edge} {vdd}
+                      {fall6} {vdd}  {fall6+edge} 0  {fall7} 0  {fall7+edge} {vdd})

* le and the far rwl are ideal edges. le passes through a probe so that the
* charge one sense draws from the bus can be measured.
Vle    le_bus    0  pwl(0 0  {open1} 0  {open1+edge} {vdd}  {close1} {vdd}  {close1+edge} 0
+                      {open2} 0  {open2+edge} {vdd}  {close2} {vdd}  {close2+edge} 0
+                      {open3} 0  {open3+edge} {vdd}  {close3} {vdd}  {close3+edge} 0
+                      {open4} 0  {open4+edge} {vdd}  {close4} {vdd}  {close4+edge} 0
+                      {open6} 0  {open6+edge} {vdd}  {close6} {vdd}  {close6+edge} 0)
Vleprobe le_bus le  0
Vrwl   rwl       0  pwl(0 0  {open1} 0  {open1+edge} {vdd}  {close1} {vdd}  {close1+edge} 0
+                      {open2} 0  {open2+edge} {vdd}  {close2} {vdd}  {close2+edge} 0
+                      {open3} 0  {open3+edge} {vdd}  {close3} {vdd}  {close3+edge} 0
+                      {open4} 0  {open4+edge} {vdd}  {close4} {vdd}  {close4+edge} 0
+                      {open6} 0  {open6+edge} {vdd}  {close6} {vdd}  {close6+edge} 0)

* Stored value of the far cell, changed in low phases only. qlast is the
* value of the last read, which the control block flips for the second
* standby run.
.param qlast = 1
Vq     q 0  pwl(0 0  {fall2} 0  {fall2+edge} {vdd}  {fall4} {vdd}  {fall4+edge} 0
+               {fall6} 0  {fall6+edge} {qlast*vdd})

* Controller output buffers, each loaded by the other 31 columns and wire
Xbpre  pre_n_src 0 0 vdd_buf vdd_buf pre_n sky130_fd_sc_hd__buf_8
Xbpark park_src  0 0 vdd_buf vdd_buf park  sky130_fd_sc_hd__buf_8
Cpre_n pre_n 0  150f
Cpark  park  0  150f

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

* rbl from the extracted tile: 65.6 fF and 400 Ohm in 8 segments
Rb1    rbl   rbl1  50
Rb2    rbl1  rbl2  50
Rb3    rbl2  rbl3  50
Rb4    rbl3  rbl4  50
Rb5    rbl4  rbl5  50
Rb6    rbl5  rbl6  50
Rb7    rbl6  rbl7  50
Rb8    rbl7  rbl_far 50
Cb1    rbl1  0  8.2f
Cb2    rbl2  0  8.2f
Cb3    rbl3  0  8.2f
Cb4    rbl4  0  8.2f
Cb5    rbl5  0  8.2f
Cb6    rbl6  0  8.2f
Cb7    rbl7  0  8.2f
Cb8    rbl_far 0 8.2f

* Far read stack
Xracc  rbl_far rwl stack 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrdrv  stack q 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Idle copies
* ------------------------------------------------------------------------------
* Two more senses on the same le with rbl held high between reads, as it is
* when the precharge stays on instead of parking. The second reads a 1 at
* 30 ns, so each holds a different dout afterwards.
Vridle1 rbl_idle1 0  pwl(0 {vdd}  29n {vdd}  {29n+edge} 0  34n 0  {34n+edge} {vdd})
Xidle0  vdd_idle0 le_bus dout_idle0 vdd_idle0 0 sense
Xidle1  rbl_idle1 le_bus dout_idle1 vdd_idle1 0 sense
Xiload0 dout_idle0 0 0 vdd_cell vdd_cell dout_idle0_n sky130_fd_sc_hd__inv_1
Xiload1 dout_idle1 0 0 vdd_cell vdd_cell dout_idle1_n sky130_fd_sc_hd__inv_1
Cidle0  dout_idle0 0  10f
Cidle1  dout_idle1 0  10f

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
* At the default gmin every node carries about 10 pA at 1.98 V.
.options gmin=1e-15

.save v(rbl) v(rbl_far) v(le) v(rwl) v(dout) v(dout_dc) v(dout_idle0) v(dout_idle1)
+     v(vdd_trip) v(vdd_sense) i(Vsense) i(Vleprobe) i(Vidle0) i(Vidle1)

.control
dc Vrbl 0 2 1m
let vsup = v(vdd_trip)[0]
let half = vsup / 2
let sense_trip = -1
meas dc sense_trip when v(dout_dc)=$&half fall=1
set trip = $&sense_trip

tran 2p 36n

let vsup = v(vdd_sense)[0]
let half = vsup / 2
let low  = vsup / 10
let high = vsup * 0.9
let three_quarters = vsup * 0.75
let errors = 0

* Stage: rbl at 75% of supply to dout at 90%, from a 0 and after idle
let stage = -1
let stage_idle = -1
meas tran stage      trig v(rbl) val=$&three_quarters fall=1 td=10n targ v(dout) val=$&high rise=1 td=10n
meas tran stage_idle trig v(rbl) val=$&three_quarters fall=1 td=30n targ v(dout) val=$&high rise=1 td=30n
let trip_to_dout = -1
meas tran trip_to_dout trig v(rbl) val=$trip fall=1 td=10n targ v(dout) val=$&half rise=1 td=10n
let stage_ns = stage * 1e9
let stage_idle_ns = stage_idle * 1e9

* le at half supply in each read
meas tran le_open2 when v(le)=$&half rise=1 td=10n
meas tran le_open3 when v(le)=$&half rise=1 td=15n
meas tran le_open4 when v(le)=$&half rise=1 td=20n

* Read of a 0 after a 1. The cell never moves rbl, so the first change of
* dout comes from the latch alone and is the earliest a kept 1 can see.
meas tran dout_leave4 when v(dout)=$&high fall=1 td=20n
meas tran dout_low4   when v(dout)=$&low  fall=1 td=20n
let hold_ns = (dout_leave4 - le_open4) * 1e9
let read0_ns = (dout_low4 - le_open4) * 1e9
let hold_after_clock_ns = (dout_leave4 - 20n) * 1e9

* Read of a 1 after a 0, first change of dout after le
meas tran dout_leave2 when v(dout)=$&low rise=1 td=10n
let hold_rise_ns = (dout_leave2 - le_open2) * 1e9

* Dip of a 1 kept: depth below supply and full width at half depth
meas tran dip_min min v(dout) from=15n to=20n
let dip_depth_mv = (vsup - dip_min) * 1e3
let dip_width_ps = 0
if dip_depth_mv > 1
  let dip_half = vsup - (vsup - dip_min) / 2
  meas tran dip_in  when v(dout)=$&dip_half fall=1 td=15n
  meas tran dip_out when v(dout)=$&dip_half rise=1 td=15n
  let dip_width_ps = (dip_out - dip_in) * 1e12
end
if dip_min < high
  meas tran dip_leave when v(dout)=$&high fall=1 td=15n
  let hold_dip_ns = (dip_leave - le_open3) * 1e9
  echo "hold_dip_ns = $&hold_dip_ns"
end

* dout at the end of each read and through idle
meas tran read0_first find v(dout) at=7.4n
meas tran read1_end   find v(dout) at=12.4n
meas tran read11_end  find v(dout) at=17.4n
meas tran read0_end   find v(dout) at=22.4n
meas tran idle0_max   max v(dout) from=22.6n to=30n
meas tran read1_idle  find v(dout) at=32.4n
meas tran idle1_min   min v(dout) from=32.8n to=36n
meas tran le_close4  when v(le)=$&half fall=1 td=22n
meas tran rbl_read0   min v(rbl)  from=$&le_open4 to=$&le_close4
let sense_trip = $trip
let trip_fraction = sense_trip / vsup
let read0_margin = rbl_read0 - sense_trip

* Charge drawn from le in its rise, as a capacitance. The read of a 0 is
* used because nothing else in the sense moves during the edge.
let charge_from = le_open4 - 100p
let charge_to = le_open4 + 100p
meas tran le_charge integ i(Vleprobe) from=$&charge_from to=$&charge_to
let le_cap_ff = abs(le_charge) / vsup * 1e15

if sense_trip < 0 or stage < 0 or stage_idle < 0 or hold_ns < 0 or read0_ns < 0
  let errors = errors + 1
end
if read1_end < high or read11_end < high or read1_idle < high or idle1_min < high
  let errors = errors + 1
end
if read0_first > low or read0_end > low or idle0_max > low
  let errors = errors + 1
end

echo "sense_trip = $&sense_trip"
echo "trip_fraction = $&trip_fraction"
echo "read0_margin = $&read0_margin"
echo "stage_ns = $&stage_ns"
echo "stage_idle_ns = $&stage_idle_ns"
echo "trip_to_dout = $&trip_to_dout"
echo "read0_ns = $&read0_ns"
echo "hold_ns = $&hold_ns"
echo "hold_after_clock_ns = $&hold_after_clock_ns"
echo "hold_rise_ns = $&hold_rise_ns"
echo "dip_depth_mv = $&dip_depth_mv"
echo "dip_width_ps = $&dip_width_ps"
echo "le_cap_ff = $&le_cap_ff"
echo "sense_errors = $&errors"

* Standby leakage
* Floating stack nodes in the latch, bootstrapped above vdd by the last
* edges, take tens of microseconds to settle at ss, so leakage comes from
* long runs with coarse steps, once for each value held on dout. The idle
* copies are read in the first run.
tran 20p 40u 0 20n
meas tran isense avg i(Vsense) from=39u to=40u
meas tran iidle0 avg i(Vidle0) from=39u to=40u
meas tran iidle1 avg i(Vidle1) from=39u to=40u
meas tran dout_end find v(dout) at=40u
meas tran idle0_end find v(dout_idle0) at=40u
meas tran idle1_end find v(dout_idle1) at=40u
let leak_sense_dout1 = -isense
let leak_sense_idle_dout0 = -iidle0
let leak_sense_idle_dout1 = -iidle1
let standby_errors = 0
if dout_end < v(vdd_sense)[0] * 0.9 or idle1_end < v(vdd_sense)[0] * 0.9
  let standby_errors = standby_errors + 1
end
if idle0_end > v(vdd_sense)[0] * 0.1
  let standby_errors = standby_errors + 1
end
echo "leak_sense_dout1 = $&leak_sense_dout1"
echo "leak_sense_idle_dout0 = $&leak_sense_idle_dout0"
echo "leak_sense_idle_dout1 = $&leak_sense_idle_dout1"
set held_errors = $&standby_errors

alterparam qlast = 0
reset
tran 20p 40u 0 20n
meas tran isense avg i(Vsense) from=39u to=40u
meas tran dout_end find v(dout) at=40u
let leak_sense_dout0 = -isense
let standby_errors = $held_errors
if dout_end > v(vdd_sense)[0] * 0.1
  let standby_errors = standby_errors + 1
end
echo "leak_sense_dout0 = $&leak_sense_dout0"
echo "sense_standby_errors = $&standby_errors"
.endc

.end
