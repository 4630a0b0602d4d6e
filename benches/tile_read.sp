Nectile tile far-cell read
* ==============================================================================
* tile_read.sp  Far cell of the extracted tile discharging rbl31
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* rwl63 rises at t_rwl with a 100 ps edge, faster than the far end of a driven
* wordline, and rbl31 is read at the cell, so the figure is that of the cell and
* its line alone. The read_access bench gives the stage with the real edges.
* rbl31 carries the 60 cells of column 31 outside the tile, whose load is
* rbl_load_ff for 63 other cells.
.include build/macro/nectile_loads.spice
.param t_rwl   = 0.5n
.param edge    = 100p
.param rbl_ff  = {rbl_load_ff * 60 / 63}

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vvss  vss  0 0
vrwl  rwl63 0 pwl(0 0 {t_rwl} 0 {t_rwl + edge} {vdd})
vwwl  wwl   0 0
vrwl0 rwl_off 0 0
vwbl  wbl   0 {vdd}

* ------------------------------------------------------------------------------
* Tile and loads
* ------------------------------------------------------------------------------
* Write bitlines held high as in a read, the other rows' wordlines low.
xtile wwl wwl wwl wwl rwl_off rwl_off rwl_off rwl63
+     wbl wbl wbl wbl wbl wbl wbl wbl
+     rbl28 rbl29 rbl30 rbl31 vdd vss nectile_tile
crbl28 rbl28 0 {rbl_ff * 1f}
crbl29 rbl29 0 {rbl_ff * 1f}
crbl30 rbl30 0 {rbl_ff * 1f}
crbl31 rbl31 0 {rbl_ff * 1f}

* Every cell stores 1, so each column's unselected cells leak onto its rbl
* and row 63 discharges all four bitlines at once.
.ic v(rbl28)={vdd} v(rbl29)={vdd} v(rbl30)={vdd} v(rbl31)={vdd}
.ic v(xtile.xcell_r60_c28.q)={vdd} v(xtile.xcell_r60_c28.qb)=0
.ic v(xtile.xcell_r60_c29.q)={vdd} v(xtile.xcell_r60_c29.qb)=0
.ic v(xtile.xcell_r60_c30.q)={vdd} v(xtile.xcell_r60_c30.qb)=0
.ic v(xtile.xcell_r60_c31.q)={vdd} v(xtile.xcell_r60_c31.qb)=0
.ic v(xtile.xcell_r61_c28.q)={vdd} v(xtile.xcell_r61_c28.qb)=0
.ic v(xtile.xcell_r61_c29.q)={vdd} v(xtile.xcell_r61_c29.qb)=0
.ic v(xtile.xcell_r61_c30.q)={vdd} v(xtile.xcell_r61_c30.qb)=0
.ic v(xtile.xcell_r61_c31.q)={vdd} v(xtile.xcell_r61_c31.qb)=0
.ic v(xtile.xcell_r62_c28.q)={vdd} v(xtile.xcell_r62_c28.qb)=0
.ic v(xtile.xcell_r62_c29.q)={vdd} v(xtile.xcell_r62_c29.qb)=0
.ic v(xtile.xcell_r62_c30.q)={vdd} v(xtile.xcell_r62_c30.qb)=0
.ic v(xtile.xcell_r62_c31.q)={vdd} v(xtile.xcell_r62_c31.qb)=0
.ic v(xtile.xcell_r63_c28.q)={vdd} v(xtile.xcell_r63_c28.qb)=0
.ic v(xtile.xcell_r63_c29.q)={vdd} v(xtile.xcell_r63_c29.qb)=0
.ic v(xtile.xcell_r63_c30.q)={vdd} v(xtile.xcell_r63_c30.qb)=0
.ic v(xtile.xcell_r63_c31.q)={vdd} v(xtile.xcell_r63_c31.qb)=0

.save v(vdd) v(rwl63) v(rbl31) v(xtile.xcell_r63_c31.q)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
tran 1p 3n
let half = 0.5*v(vdd)[0]
let trip = 0.75*v(vdd)[0]
meas tran t_rwl_half when v(rwl63)=half rise=1
meas tran t_rbl_trip when v(rbl31)=trip fall=1
meas tran q_min min v(xtile.xcell_r63_c31.q)
let t_rbl_ns = (t_rbl_trip - t_rwl_half) * 1e9
let q_read_disturb_v = v(vdd)[0] - q_min
let rbl_load_ff = @crbl31[capacitance] * 1e15
print t_rbl_ns q_read_disturb_v rbl_load_ff
.endc
.end
