Nectile bitcell standby leakage
* ==============================================================================
* leak.sp  Standby leakage of one cell for each stored value
* ==============================================================================
* The token @cell is replaced by the variant's subcircuit name before the run.

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
* Each cell has its own vdd, wbl, wblb and rbl sources. Its leakage is the sum
* of the currents these deliver into it, which is what leaves through vss less
* the wordline gate currents. wbl and wblb are counted because the access device
* on the 0 side leaks from its bitline, not from vdd.
voff    off     0   0

* stored 0, rbl parked low
vdd0    vdd0    0   {vdd}
vbl0    wbl0    0   {vdd}
vblb0   wblb0   0   {vdd}
vrbl0   rbl0    0   0
xpark0  off off wbl0 wblb0 rbl0 vdd0 0 @cell

* stored 1, rbl parked low
vdd1    vdd1    0   {vdd}
vbl1    wbl1    0   {vdd}
vblb1   wblb1   0   {vdd}
vrbl1   rbl1    0   0
xpark1  off off wbl1 wblb1 rbl1 vdd1 0 @cell

* stored 0, rbl held high
vdd2    vdd2    0   {vdd}
vbl2    wbl2    0   {vdd}
vblb2   wblb2   0   {vdd}
vrbl2   rbl2    0   {vdd}
xhigh0  off off wbl2 wblb2 rbl2 vdd2 0 @cell

* stored 1, rbl held high
vdd3    vdd3    0   {vdd}
vbl3    wbl3    0   {vdd}
vblb3   wblb3   0   {vdd}
vrbl3   rbl3    0   {vdd}
xhigh1  off off wbl3 wblb3 rbl3 vdd3 0 @cell

* An operating point alone can settle between the states, so the state is
* pinned by .ic and checked after a short transient.
.ic v(xpark0.q)=0     v(xpark0.qb)={vdd}
.ic v(xpark1.q)={vdd} v(xpark1.qb)=0
.ic v(xhigh0.q)=0     v(xhigh0.qb)={vdd}
.ic v(xhigh1.q)={vdd} v(xhigh1.qb)=0

.save v(xpark0.q) v(xpark1.q) v(xhigh0.q) v(xhigh1.q) v(vdd0)
.save i(vdd0) i(vbl0) i(vblb0) i(vrbl0)
.save i(vdd1) i(vbl1) i(vblb1) i(vrbl1)
.save i(vdd2) i(vbl2) i(vblb2) i(vrbl2)
.save i(vdd3) i(vbl3) i(vblb3) i(vrbl3)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 10p 2n
let last = length(time) - 1

let leak0_na = -1e9 * (i(vdd0)[last] + i(vbl0)[last] + i(vblb0)[last] + i(vrbl0)[last])
let leak1_na = -1e9 * (i(vdd1)[last] + i(vbl1)[last] + i(vblb1)[last] + i(vrbl1)[last])
let leak_rblhigh0_na = -1e9 * (i(vdd2)[last] + i(vbl2)[last] + i(vblb2)[last] + i(vrbl2)[last])
let leak_rblhigh1_na = -1e9 * (i(vdd3)[last] + i(vbl3)[last] + i(vblb3)[last] + i(vrbl3)[last])

let q_park0_v = vecmax(v(xpark0.q))
let q_park1_v = vecmin(v(xpark1.q))
let q_high0_v = vecmax(v(xhigh0.q))
let q_high1_v = vecmin(v(xhigh1.q))

echo "leak0_na = $&leak0_na"
echo "leak1_na = $&leak1_na"
echo "leak_rblhigh0_na = $&leak_rblhigh0_na"
echo "leak_rblhigh1_na = $&leak_rblhigh1_na"
echo "q_park0_v = $&q_park0_v"
echo "q_park1_v = $&q_park1_v"
echo "q_high0_v = $&q_high0_v"
echo "q_high1_v = $&q_high1_v"
.endc
.end
