Nectile bitcell hold butterfly
* ==============================================================================
* snm.sp  Half-cell transfer curves for the hold butterfly
* ==============================================================================
* The token @cell is replaced by the variant's subcircuit name before the run.
* One storage node of each cell is forced from outside through its hierarchical
* name, which cuts the loop without a copy of the cell's devices.

* ------------------------------------------------------------------------------
* Supplies and hold state
* ------------------------------------------------------------------------------
vcell   vdd     0   {vdd}
vwrite  wbit    0   {vdd}
voff    off     0   0
vsweep  sweep   0   0

* ------------------------------------------------------------------------------
* Half cells
* ------------------------------------------------------------------------------
xleft   off off wbit wbit off vdd 0 @cell
xright  off off wbit wbit off vdd 0 @cell
vforce_q   xleft.q   sweep 0
vforce_qb  xright.qb sweep 0

.dc vsweep 0 {vdd} 0.005
.save v(sweep) v(xleft.qb) v(xright.q)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* butterfly.txt holds the sweep, qb against forced q, and q against forced qb.
.control
set wr_singlescale
set wr_vecnames
run
wrdata butterfly.txt v(xleft.qb) v(xright.q)
let points = length(v(sweep))
echo "points = $&points"
.endc
.end
