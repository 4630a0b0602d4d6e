wrdrv block bench
* ==============================================================================
* wrdrv.sp  Write time, release delay and leakage
* ==============================================================================

.include build/macro/nectile_loads.spice

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The clock rises at 5, 10 and 15 ns and falls 2.5 ns later, and the
* controller moves its outputs tlogic after an edge. The write wordline
* source follows wen by 0.2 ns on both edges, which puts the far end of wwl
* below 10% roughly 0.25 ns after wen at ff.
.param edge  = 100p
.param row   = 0.2n
.param rise1 = {5.0n + tlogic}
.param fall1 = {7.5n + tlogic}
.param rise2 = {10.0n + tlogic}
.param fall2 = {12.5n + tlogic}
.param rise3 = {15.0n + tlogic}
.param fall3 = {17.5n + tlogic}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdrv   vdd_drv   0  {vdd}
Vcell  vdd_cell  0  {vdd}
Vtime  vdd_time  0  {vdd}
Vbuf   vdd_buf   0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Writes of 1, 0 and 1, each flipping the far cell, then idle. New data
* arrives just after every fall while the previous write is still held.
* dlast is the data left on d in standby, which the control block flips
* for the second standby run.
.param dlast = 0
Vd     d_src   0  pwl(0 {vdd}  {fall1} {vdd}  {fall1+edge} 0  {fall2} 0  {fall2+edge} {vdd}
+                    {fall3} {vdd}  {fall3+edge} {dlast*vdd})
Vwen   wen_src 0  pwl(0 0  {rise1} 0  {rise1+edge} {vdd}  {fall1} {vdd}  {fall1+edge} 0
+                    {rise2} 0  {rise2+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0
+                    {rise3} 0  {rise3+edge} {vdd}  {fall3} {vdd}  {fall3+edge} 0)
Vwwl   wwl_src 0  pwl(0 0  {rise1+row} 0  {rise1+row+edge} {vdd}  {fall1+row} {vdd}  {fall1+row+edge} 0
+                    {rise2+row} 0  {rise2+row+edge} {vdd}  {fall2+row} {vdd}  {fall2+row+edge} 0
+                    {rise3+row} 0  {rise3+row+edge} {vdd}  {fall3+row} {vdd}  {fall3+row+edge} 0)

* Controller output buffers
Xbd    d_src   0 0 vdd_buf vdd_buf d   sky130_fd_sc_hd__buf_2
Xbwen  wen_src 0 0 vdd_buf vdd_buf wen sky130_fd_sc_hd__buf_8
Xbwwl  wwl_src 0 0 vdd_buf vdd_buf wwl sky130_fd_sc_hd__buf_8

* Shared delays, as placed once for the 32 columns
Xtime  0 0 wen pre_dly park_dly wen_dly vdd_time 0 coltiming

* Other 31 columns and 17 fF of wire on each line. Per-column input
* charge at tt: wen 3.6 fF, wen_dly 2.0 fF.
Cwen     wen     0  127f
Cwen_dly wen_dly 0  78f

* wwl: extracted load of the 63 other cells and the far cell's own wire,
* 300 Ohm in 8 segments. The far cell's gates are its access devices below.
.param wwl_seg = {wwl_load_ff * 1f / 8}
Rw1    wwl   wwl1  37.5
Rw2    wwl1  wwl2  37.5
Rw3    wwl2  wwl3  37.5
Rw4    wwl3  wwl4  37.5
Rw5    wwl4  wwl5  37.5
Rw6    wwl5  wwl6  37.5
Rw7    wwl6  wwl7  37.5
Rw8    wwl7  wwl_far 37.5
Cw1    wwl1  0  {wwl_seg}
Cw2    wwl2  0  {wwl_seg}
Cw3    wwl3  0  {wwl_seg}
Cw4    wwl4  0  {wwl_seg}
Cw5    wwl5  0  {wwl_seg}
Cw6    wwl6  0  {wwl_seg}
Cw7    wwl7  0  {wwl_seg}
Cw8    wwl_far 0 {wwl_seg + 1.24f}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------
Xdrv   d wen wen_dly wbl wblb vdd_drv 0 wrdrv

* wbl and wblb: extracted loads of the 63 other cells and the far cell's own
* wire, 400 Ohm each in 8 segments. nectile_loads.spice gives no wblb load,
* so it is 63 cells of 0.698 fF of wire and 0.40 fF of device.
.param wbl_seg  = {wbl_load_ff * 1f / 8}
.param wblb_seg = {63 * 1.098f / 8}
Ra1    wbl   wbl1  50
Ra2    wbl1  wbl2  50
Ra3    wbl2  wbl3  50
Ra4    wbl3  wbl4  50
Ra5    wbl4  wbl5  50
Ra6    wbl5  wbl6  50
Ra7    wbl6  wbl7  50
Ra8    wbl7  wbl_far 50
Ca1    wbl1  0  {wbl_seg}
Ca2    wbl2  0  {wbl_seg}
Ca3    wbl3  0  {wbl_seg}
Ca4    wbl4  0  {wbl_seg}
Ca5    wbl5  0  {wbl_seg}
Ca6    wbl6  0  {wbl_seg}
Ca7    wbl7  0  {wbl_seg}
Ca8    wbl_far 0 {wbl_seg + 0.73f}

Rc1    wblb  wblb1 50
Rc2    wblb1 wblb2 50
Rc3    wblb2 wblb3 50
Rc4    wblb3 wblb4 50
Rc5    wblb4 wblb5 50
Rc6    wblb5 wblb6 50
Rc7    wblb6 wblb7 50
Rc8    wblb7 wblb_far 50
Cc1    wblb1 0  {wblb_seg}
Cc2    wblb2 0  {wblb_seg}
Cc3    wblb3 0  {wblb_seg}
Cc4    wblb4 0  {wblb_seg}
Cc5    wblb5 0  {wblb_seg}
Cc6    wblb6 0  {wblb_seg}
Cc7    wblb7 0  {wblb_seg}
Cc8    wblb_far 0 {wblb_seg + 0.70f}

* Far cell storage with standard storage NMOS
Xpuq   q  qb vdd_cell vdd_cell sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdq   q  qb 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpuqb  qb q  vdd_cell vdd_cell sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpdqb  qb q  0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xacq   wbl_far  wwl_far q  0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xacqb  wblb_far wwl_far qb 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(xdrv.data) v(wen) v(wwl_far) v(q) v(qb) v(wbl) v(wblb) v(wbl_far) v(wblb_far) v(vdd_drv)
+     v(wen_dly) v(xdrv.hold) v(xdrv.hold_n) i(Vdrv)

.control
tran 2p 25n

let vsup = v(vdd_drv)[0]
let half = vsup / 2
let low  = vsup / 10
let high = vsup * 0.9
let errors = 0

* wwl at half supply on the far cell to its rising node at 90%
let write_time_0 = -1
let write_time_1 = -1
meas tran write_time_0 trig v(wwl_far) val=$&half rise=1 td=10n targ v(qb) val=$&high rise=1 td=10n
meas tran write_time_1 trig v(wwl_far) val=$&half rise=1 td=15n targ v(q)  val=$&high rise=1 td=15n
let write_time = write_time_0
if write_time_1 > write_time
  let write_time = write_time_1
end

* wen falling to hold leaving 90%, after the write of 0 and of 1
* hold gates both driver stacks and the latch, so it marks the release.
let release_0 = -1
let release_1 = -1
meas tran release_0 trig v(wen) val=$&half fall=1 td=12n targ v(xdrv.hold) val=$&high fall=1 td=12n
meas tran release_1 trig v(wen) val=$&half fall=1 td=17n targ v(xdrv.hold) val=$&high fall=1 td=17n
let release_delay = release_0
if release_1 < release_delay
  let release_delay = release_1
end

* modelled wordline against the release
meas tran wwl_low when v(wwl_far)=$&low fall=1 td=12n
meas tran wen_fall when v(wen)=$&half fall=1 td=12n
let wwl_fall_after_wen = wwl_low - wen_fall
let wwl_low_before_release = release_delay - wwl_fall_after_wen

* The latch must take the next write's data after the wordline falls and
* before wen rises again; latch_margin is the shortest time left between
* the data node settling and wen at half supply for the next write.
meas tran data_new_0 when v(xdrv.data)=$&half fall=1 td=7.5n
meas tran data_new_1 when v(xdrv.data)=$&half rise=1 td=12.5n
meas tran wen_next_0 when v(wen)=$&half rise=1 td=8n
meas tran wen_next_1 when v(wen)=$&half rise=1 td=13n
let latch_margin = wen_next_0 - data_new_0
if wen_next_1 - data_new_1 < latch_margin
  let latch_margin = wen_next_1 - data_new_1
end

* stored data after each write, with new data already on d
meas tran q_write1 find v(q) at=9.9n
meas tran q_write0 find v(q) at=14.9n
meas tran q_final  find v(q) at=24.9n
meas tran wbl_idle  min v(wbl_far)  from=22n to=25n
meas tran wblb_idle min v(wblb_far) from=22n to=25n

if write_time_0 < 0 or write_time_1 < 0 or release_0 < 0 or release_1 < 0
  let errors = errors + 1
end
if q_write1 < high or q_write0 > low or q_final < high
  let errors = errors + 1
end
if wbl_idle < high or wblb_idle < high
  let errors = errors + 1
end
if latch_margin < 0
  let errors = errors + 1
end

echo "write_time_0 = $&write_time_0"
echo "write_time_1 = $&write_time_1"
echo "write_time = $&write_time"
echo "release_0 = $&release_0"
echo "release_1 = $&release_1"
echo "release_delay = $&release_delay"
echo "wwl_fall_after_wen = $&wwl_fall_after_wen"
echo "wwl_low_before_release = $&wwl_low_before_release"
echo "latch_margin = $&latch_margin"
echo "wrdrv_errors = $&errors"

* standby leakage
* Floating stack nodes take microseconds to settle even at ff, so leakage
* comes from long runs with coarse steps, once for each value left on d.
tran 20p 5u 0 5n
meas tran idrv avg i(Vdrv) from=4.8u to=5u
meas tran wbl_end  find v(wbl)  at=5u
meas tran wblb_end find v(wblb) at=5u
let leak_wrdrv_d0 = -idrv
let standby_errors = 0
if wbl_end < v(vdd_drv)[0] * 0.9 or wblb_end < v(vdd_drv)[0] * 0.9
  let standby_errors = 1
end
echo "leak_wrdrv_d0 = $&leak_wrdrv_d0"
set held_errors = $&standby_errors

alterparam dlast = 1
reset
tran 20p 5u 0 5n
meas tran idrv avg i(Vdrv) from=4.8u to=5u
meas tran wbl_end  find v(wbl)  at=5u
meas tran wblb_end find v(wblb) at=5u
let leak_wrdrv_d1 = -idrv
let standby_errors = $held_errors
if wbl_end < v(vdd_drv)[0] * 0.9 or wblb_end < v(vdd_drv)[0] * 0.9
  let standby_errors = standby_errors + 1
end
echo "leak_wrdrv_d1 = $&leak_wrdrv_d1"
echo "wrdrv_standby_errors = $&standby_errors"
.endc

.end
