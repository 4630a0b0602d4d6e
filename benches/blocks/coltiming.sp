coltiming block bench
* ==============================================================================
* coltiming.sp  Shared column delays, edges and leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* The enables move tlogic after each clock edge. Each input makes one pulse
* of 2.5 ns, in the polarity it has in a read or write.
.param edge  = 100p
.param rise1 = {5.0n + tlogic}
.param fall1 = {7.5n + tlogic}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vtime  vdd_time  0  {vdd}
Vbuf   vdd_buf   0  {vdd}
Vload  vdd_load  0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* le rises for one read, park falls for one cycle as in the first read after
* idle, and wen rises for one write. In standby le and wen are low and park
* is high.
Vle    le_src    0  pwl(0 0  {rise1} 0  {rise1+edge} {vdd}  {fall1} {vdd}  {fall1+edge} 0)
Vpark  park_src  0  pwl(0 {vdd}  {rise1} {vdd}  {rise1+edge} 0  {fall1} 0  {fall1+edge} {vdd})
Vwen   wen_src   0  pwl(0 0  {rise1} 0  {rise1+edge} {vdd}  {fall1} {vdd}  {fall1+edge} 0)

Xble   le_src    0 0 vdd_buf vdd_buf sense_le sky130_fd_sc_hd__buf_8
Xbpark park_src  0 0 vdd_buf vdd_buf park  sky130_fd_sc_hd__buf_8
Xbwen  wen_src   0 0 vdd_buf vdd_buf wen   sky130_fd_sc_hd__buf_8

* 32 columns and 17 fF of wire on each line. le carries the 32 sense latches
* as in the precharge bench. Per-column input charge at tt over a full swing:
* park 2.6 fF, wen 3.6 fF, pre_dly 3.4 fF, park_dly 1.9 fF, wen_dly 2.0 fF.
Cle       sense_le 0  120f
Cpark     park     0  100f
Cwen      wen      0  132f
Cpre_dly  pre_dly  0  126f
Cpark_dly park_dly 0  78f
Cwen_dly  wen_dly  0  81f

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
Xtime  sense_le park wen pre_dly park_dly wen_dly vdd_time 0 coltiming

* A copy on its own supply takes le through a full swing, and the charge
* drawn gives the load that the block puts on the le bus.
Vpin_le pin_le 0  pwl(0 0  1n 0  2n {vdd})
Xpin   pin_le vdd_load 0 pin_pre_dly pin_park_dly pin_wen_dly vdd_load 0 coltiming

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(sense_le) v(park) v(wen) v(pre_dly) v(park_dly) v(wen_dly) v(vdd_time) i(Vtime) i(Vpin_le)

.control
* gmin is lowered because its default puts tens of pA through the junctions
* that the leakage figure includes.
option gmin=1e-15
tran 2p 12n

let vsup = v(vdd_time)[0]
let half = vsup / 2
let low  = vsup / 10
let high = vsup * 0.9
let errors = 0

* input to output at half supply, both edges
let pre_fall = -1
let pre_rise = -1
let park_rise = -1
let park_fall = -1
let wen_rise = -1
let wen_fall = -1
meas tran pre_fall  trig v(sense_le) val=$&half fall=1 targ v(pre_dly)  val=$&half fall=1
meas tran pre_rise  trig v(sense_le) val=$&half rise=1 targ v(pre_dly)  val=$&half rise=1
meas tran park_fall trig v(park)  val=$&half fall=1 targ v(park_dly) val=$&half fall=1
meas tran park_rise trig v(park)  val=$&half rise=1 targ v(park_dly) val=$&half rise=1
meas tran wen_rise  trig v(wen)   val=$&half rise=1 targ v(wen_dly)  val=$&half rise=1
meas tran wen_fall  trig v(wen)   val=$&half fall=1 targ v(wen_dly)  val=$&half fall=1

* output edges, 10% to 90%
let pre_dly_edge = -1
let park_dly_edge = -1
let wen_dly_edge = -1
meas tran pre_dly_edge  trig v(pre_dly)  val=$&high fall=1 targ v(pre_dly)  val=$&low  fall=1
meas tran park_dly_edge trig v(park_dly) val=$&low  rise=1 targ v(park_dly) val=$&high rise=1
meas tran wen_dly_edge  trig v(wen_dly)  val=$&high fall=1 targ v(wen_dly)  val=$&low  fall=1

if pre_fall < 0 or pre_rise < 0 or park_fall < 0 or park_rise < 0 or wen_rise < 0 or wen_fall < 0
  let errors = errors + 1
end
if pre_dly_edge < 0 or park_dly_edge < 0 or wen_dly_edge < 0
  let errors = errors + 1
end

echo "pre_fall = $&pre_fall"
echo "pre_rise = $&pre_rise"
echo "park_fall = $&park_fall"
echo "park_rise = $&park_rise"
echo "wen_rise = $&wen_rise"
echo "wen_fall = $&wen_fall"
echo "pre_dly_edge = $&pre_dly_edge"
echo "park_dly_edge = $&park_dly_edge"
echo "wen_dly_edge = $&wen_dly_edge"
meas tran pin_le_charge integ i(Vpin_le) from=1n to=2n
let pin_le_ff = -pin_le_charge / vsup * 1e15
echo "pin_le_ff = $&pin_le_ff"
echo "coltiming_errors = $&errors"

* standby leakage, from the tail of the idle time before the pulse
meas tran itime avg i(Vtime) from=4n to=5n
let leak_coltiming = -itime
echo "leak_coltiming = $&leak_coltiming"
.endc

.end
