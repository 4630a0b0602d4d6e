Nectile cell write under mismatch
* ==============================================================================
* write.sp  One cell written both ways through its bitlines, one sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Line resistances are the macro netlist's estimates. The cell sits at the far
* end of both lines. Writes of 0, 1 and 0 start at 1, 6 and 11 ns, the first
* only to set the cell's state.
.include build/macro/nectile_loads.spice
.param wwl_ohm = 300
.param wbl_ohm = 400
.param edge    = 100p
.param rise1   = 1n
.param fall1   = 3.5n
.param rise2   = 6n
.param fall2   = 8.5n
.param rise3   = 11n
.param fall3   = 13.5n

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vcell   vdd_cell  0   {vdd}
vrow    vdd_row   0   {vdd}
vcol    vdd_col   0   {vdd}
vbuf    vdd_buf   0   {vdd}

* New data follows each fall, as the controller's latches pass it.
vd      d_src     0   pwl(0 0  {fall1} 0  {fall1+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0)
vwen    wen_src   0   pwl(0 0  {rise1} 0  {rise1+edge} {vdd}  {fall1} {vdd}  {fall1+edge} 0
+                         {rise2} 0  {rise2+edge} {vdd}  {fall2} {vdd}  {fall2+edge} 0
+                         {rise3} 0  {rise3+edge} {vdd}  {fall3} {vdd}  {fall3+edge} 0)
vsel    sel_src   0   {vdd}

xbd     d_src     0 0 vdd_buf vdd_buf d   sky130_fd_sc_hd__buf_2
xbwen   wen_src   0 0 vdd_buf vdd_buf wen sky130_fd_sc_hd__buf_8
xbsel   sel_src   0 0 vdd_buf vdd_buf sel sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Row driver and write wordline
* ------------------------------------------------------------------------------
* wwlen and wen leave the controller together, so one buffer serves both.
xrow    sel sel 0 wen rwl_unused wwl0 vdd_row 0 rowdrv
crwlun  rwl_unused 0  {rwl_load_ff*1f}

rwwl1   wwl0 wwl1 {wwl_ohm/8}
rwwl2   wwl1 wwl2 {wwl_ohm/8}
rwwl3   wwl2 wwl3 {wwl_ohm/8}
rwwl4   wwl3 wwl4 {wwl_ohm/8}
rwwl5   wwl4 wwl5 {wwl_ohm/8}
rwwl6   wwl5 wwl6 {wwl_ohm/8}
rwwl7   wwl6 wwl7 {wwl_ohm/8}
rwwl8   wwl7 wwl8 {wwl_ohm/8}
cwwl1   wwl1 0 {wwl_load_ff*1f/8}
cwwl2   wwl2 0 {wwl_load_ff*1f/8}
cwwl3   wwl3 0 {wwl_load_ff*1f/8}
cwwl4   wwl4 0 {wwl_load_ff*1f/8}
cwwl5   wwl5 0 {wwl_load_ff*1f/8}
cwwl6   wwl6 0 {wwl_load_ff*1f/8}
cwwl7   wwl7 0 {wwl_load_ff*1f/8}
cwwl8   wwl8 0 {wwl_load_ff*1f/8}

* ------------------------------------------------------------------------------
* Write driver and write bitlines
* ------------------------------------------------------------------------------
xtime   0 0 wen pre_dly park_dly wen_dly vdd_col 0 coltiming
xdrv    d wen wen_dly wbl0 wblb0 vdd_col 0 wrdrv

rwbl1   wbl0 wbl1 {wbl_ohm/8}
rwbl2   wbl1 wbl2 {wbl_ohm/8}
rwbl3   wbl2 wbl3 {wbl_ohm/8}
rwbl4   wbl3 wbl4 {wbl_ohm/8}
rwbl5   wbl4 wbl5 {wbl_ohm/8}
rwbl6   wbl5 wbl6 {wbl_ohm/8}
rwbl7   wbl6 wbl7 {wbl_ohm/8}
rwbl8   wbl7 wbl8 {wbl_ohm/8}
cwbl1   wbl1 0 {wbl_load_ff*1f/8}
cwbl2   wbl2 0 {wbl_load_ff*1f/8}
cwbl3   wbl3 0 {wbl_load_ff*1f/8}
cwbl4   wbl4 0 {wbl_load_ff*1f/8}
cwbl5   wbl5 0 {wbl_load_ff*1f/8}
cwbl6   wbl6 0 {wbl_load_ff*1f/8}
cwbl7   wbl7 0 {wbl_load_ff*1f/8}
cwbl8   wbl8 0 {wbl_load_ff*1f/8}

rwblb1  wblb0 wblb1 {wbl_ohm/8}
rwblb2  wblb1 wblb2 {wbl_ohm/8}
rwblb3  wblb2 wblb3 {wbl_ohm/8}
rwblb4  wblb3 wblb4 {wbl_ohm/8}
rwblb5  wblb4 wblb5 {wbl_ohm/8}
rwblb6  wblb5 wblb6 {wbl_ohm/8}
rwblb7  wblb6 wblb7 {wbl_ohm/8}
rwblb8  wblb7 wblb8 {wbl_ohm/8}
cwblb1  wblb1 0 {wbl_load_ff*1f/8}
cwblb2  wblb2 0 {wbl_load_ff*1f/8}
cwblb3  wblb3 0 {wbl_load_ff*1f/8}
cwblb4  wblb4 0 {wbl_load_ff*1f/8}
cwblb5  wblb5 0 {wbl_load_ff*1f/8}
cwblb6  wblb6 0 {wbl_load_ff*1f/8}
cwblb7  wblb7 0 {wbl_load_ff*1f/8}
cwblb8  wblb8 0 {wbl_load_ff*1f/8}

* ------------------------------------------------------------------------------
* Far cell
* ------------------------------------------------------------------------------
* The storage nodes are probed inside the wrapper, whose instance of the
* chosen variant is xcell.
xfar    wwl8 0 wbl8 wblb8 0 vdd_cell 0 cell8t_chosen

.save v(wwl8) v(wbl8) v(wblb8) v(vdd_cell) v(xfar.xcell.q) v(xfar.xcell.qb)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 2p 15n
let supply = v(vdd_cell)[0]
let half = 0.5 * supply
let high = 0.9 * supply

* wwl at half supply on the far cell to its rising node at 90%
meas tran t_wwl1 when v(wwl8)=$&half rise=1 from=5n
meas tran t_q1   when v(xfar.xcell.q)=$&high rise=1 from=5n
meas tran t_wwl0 when v(wwl8)=$&half rise=1 from=10n
meas tran t_q0   when v(xfar.xcell.qb)=$&high rise=1 from=10n
meas tran q_start_v find v(xfar.xcell.q) at=5.9n
meas tran q_end_v   find v(xfar.xcell.q) at=15n

let t_write_1_ns = 1e9 * (t_q1 - t_wwl1)
let t_write_0_ns = 1e9 * (t_q0 - t_wwl0)
let t_write_ns = t_write_1_ns
if t_write_0_ns > t_write_ns
  let t_write_ns = t_write_0_ns
end

* A cell that did not start from 0 or did not end at 0 was not written both
* ways. The figure is then divided by zero, which fails the run.
let write_ok = 1
if q_start_v > 0.1 * supply or q_end_v > 0.1 * supply
  let write_ok = 0
end
let t_write_ns = t_write_ns / write_ok
echo "t_write_1_ns = $&t_write_1_ns"
echo "t_write_0_ns = $&t_write_0_ns"
echo "t_write_ns = $&t_write_ns"
.endc
.end
