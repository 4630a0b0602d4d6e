Nectile bitcell standby leakage by stored value
* ==============================================================================
* cell.sp  Standby leakage of one cell variant, operating point
* ==============================================================================
* The token @cell is replaced by the variant's subcircuit name before the run.

* ------------------------------------------------------------------------------
* Cells and sources
* ------------------------------------------------------------------------------
* Every cell has its own supply and bitline sources. A cell's leakage is the
* current that the sources at vdd deliver into it, so the access device on
* its 0 side counts with its write bitline.
voff    off     0   0

* stored 0, rbl parked low
vdd0    vdd0    0   {vdd}
vbl0    wbl0    0   {vdd}
vblb0   wblb0   0   {vdd}
xpark0  off off wbl0 wblb0 off vdd0 0 @cell

* stored 1, rbl parked low
vdd1    vdd1    0   {vdd}
vbl1    wbl1    0   {vdd}
vblb1   wblb1   0   {vdd}
xpark1  off off wbl1 wblb1 off vdd1 0 @cell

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

* The operating point of a bistable cell is picked by its nodeset, and the
* state is checked afterwards.
.nodeset v(xpark0.q)=0     v(xpark0.qb)={vdd}
.nodeset v(xpark1.q)={vdd} v(xpark1.qb)=0
.nodeset v(xhigh0.q)=0     v(xhigh0.qb)={vdd}
.nodeset v(xhigh1.q)={vdd} v(xhigh1.qb)=0

* At the default gmin every node carries about 10 pA at 1.98 V, as much as
* a cell with standard storage devices leaks.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
op
let leak0_na        = -1e9 * (i(vdd0) + i(vbl0) + i(vblb0))
let leak1_na        = -1e9 * (i(vdd1) + i(vbl1) + i(vblb1))
let leak_rblhigh0_na = -1e9 * (i(vdd2) + i(vbl2) + i(vblb2) + i(vrbl2))
let leak_rblhigh1_na = -1e9 * (i(vdd3) + i(vbl3) + i(vblb3) + i(vrbl3))
echo "leak0_na = $&leak0_na"
echo "leak1_na = $&leak1_na"
echo "leak_rblhigh0_na = $&leak_rblhigh0_na"
echo "leak_rblhigh1_na = $&leak_rblhigh1_na"
echo "q_park0_v = $&v(xpark0.q)"
echo "q_park1_v = $&v(xpark1.q)"
echo "q_high0_v = $&v(xhigh0.q)"
echo "q_high1_v = $&v(xhigh1.q)"
.endc
.end
