Nectile bitcell read stack
* ==============================================================================
* read.sp  Read current, rbl discharge and rbl leakage of one cell
* ==============================================================================
* The token @cell is replaced by the variant's subcircuit name before the run.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Extracted rbl of the drawn tile, the whole column: 65.6 fF
.param crbl = 65.6f
.param tedge = 100p
.param tstart = 0.5n

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vcell   vdd     0   {vdd}
vbuf    vbuf    0   {vdd}
voff    off     0   0
vwrite  wbit    0   {vdd}
vword   word_in 0   pulse(0 {vdd} {tstart} {tedge} {tedge} 10n 20n)

xword   word_in 0 0 vbuf vbuf rwl_d sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------------
* Discharge of a precharged rbl through a real wordline edge
xdis    off rwl_d wbit wbit rbl_d vdd 0 @cell
cdis    rbl_d 0 {crbl}

* Read current into an rbl held at vdd
vread   rbl_r   0   {vdd}
xread   off vdd wbit wbit rbl_r vdd 0 @cell

* Leakage of an unselected cell into an rbl held at vdd
vleak   rbl_l   0   {vdd}
xleak   off off wbit wbit rbl_l vdd 0 @cell

* Every cell stores 1, so its read driver is on.
.ic v(xdis.q)={vdd} v(xdis.qb)=0 v(rbl_d)={vdd}
.ic v(xread.q)={vdd} v(xread.qb)=0
.ic v(xleak.q)={vdd} v(xleak.qb)=0

.save v(rwl_d) v(rbl_d) v(vdd) i(vread) i(vleak)
.save v(xdis.q) v(xread.q) v(xleak.q)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 2p 5n
let last = length(time) - 1
let supply = v(vdd)[0]
let half = 0.5 * supply
let trip = 0.75 * supply

meas tran t_rbl trig v(rwl_d) val=$&half rise=1 targ v(rbl_d) val=$&trip fall=1
let t_rbl_ns = t_rbl * 1e9
let i_read_ua = -1e6 * i(vread)[last]
let i_rbl_leak_na = -1e9 * i(vleak)[last]

let q_dis_v = vecmin(v(xdis.q))
let q_read_v = vecmin(v(xread.q))
let q_leak_v = vecmin(v(xleak.q))

echo "t_rbl_ns = $&t_rbl_ns"
echo "i_read_ua = $&i_read_ua"
echo "i_rbl_leak_na = $&i_rbl_leak_na"
echo "q_dis_v = $&q_dis_v"
echo "q_read_v = $&q_read_v"
echo "q_leak_v = $&q_leak_v"
.endc
.end
