Nectile far cell read under mismatch
* ==============================================================================
* far_read.sp  Far cell discharging its read bitline, one sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* Line resistances are the macro netlist's estimates. The cell sits at the far
* end of both lines, and the sense and precharge at the near end of rbl.
.include build/macro/nectile_loads.spice
.param rwl_ohm  = 300
.param rbl_ohm  = 400
.param edge     = 100p
.param t_write  = 0.5n
.param t_pre    = 3.0n
.param t_read   = 3.5n

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vcell   vdd_cell  0   {vdd}
vrow    vdd_row   0   {vdd}
vcol    vdd_col   0   {vdd}
vbuf    vdd_buf   0   {vdd}

* A 1 is written while the bitline is precharged, then the wordline is raised.
vwbl    wbl       0   {vdd}
vwblb   wblb      0   pwl(0 0  2n 0  {2n+edge} {vdd})
vwwl    wwl_src   0   pwl(0 0  {t_write} 0  {t_write+edge} {vdd}  {t_write+1n} {vdd}  {t_write+1n+edge} 0)
vpre    pre_src   0   pwl(0 0  {t_pre} 0  {t_pre+edge} {vdd})
vrwlen  rwlen_src 0   pwl(0 0  {t_read} 0  {t_read+edge} {vdd})
vsel    sel_src   0   {vdd}

xbwwl   wwl_src   0 0 vdd_buf vdd_buf wwl   sky130_fd_sc_hd__buf_4
xbpre   pre_src   0 0 vdd_buf vdd_buf pre_n sky130_fd_sc_hd__buf_8
xbrwlen rwlen_src 0 0 vdd_buf vdd_buf rwlen sky130_fd_sc_hd__buf_8
xbsel   sel_src   0 0 vdd_buf vdd_buf sel   sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Row driver and read wordline
* ------------------------------------------------------------------------------
xrow    sel sel rwlen 0 rwl0 wwl_unused vdd_row 0 rowdrv
cwwlun  wwl_unused 0  {wwl_load_ff*1f}

rrwl1   rwl0 rwl1 {rwl_ohm/8}
rrwl2   rwl1 rwl2 {rwl_ohm/8}
rrwl3   rwl2 rwl3 {rwl_ohm/8}
rrwl4   rwl3 rwl4 {rwl_ohm/8}
rrwl5   rwl4 rwl5 {rwl_ohm/8}
rrwl6   rwl5 rwl6 {rwl_ohm/8}
rrwl7   rwl6 rwl7 {rwl_ohm/8}
rrwl8   rwl7 rwl8 {rwl_ohm/8}
crwl1   rwl1 0 {rwl_load_ff*1f/8}
crwl2   rwl2 0 {rwl_load_ff*1f/8}
crwl3   rwl3 0 {rwl_load_ff*1f/8}
crwl4   rwl4 0 {rwl_load_ff*1f/8}
crwl5   rwl5 0 {rwl_load_ff*1f/8}
crwl6   rwl6 0 {rwl_load_ff*1f/8}
crwl7   rwl7 0 {rwl_load_ff*1f/8}
crwl8   rwl8 0 {rwl_load_ff*1f/8}

* ------------------------------------------------------------------------------
* Far cell and read bitline
* ------------------------------------------------------------------------------
xfar    wwl rwl8 wbl wblb rbl8 vdd_cell 0 cell8t_chosen

rrbl1   rbl0 rbl1 {rbl_ohm/8}
rrbl2   rbl1 rbl2 {rbl_ohm/8}
rrbl3   rbl2 rbl3 {rbl_ohm/8}
rrbl4   rbl3 rbl4 {rbl_ohm/8}
rrbl5   rbl4 rbl5 {rbl_ohm/8}
rrbl6   rbl5 rbl6 {rbl_ohm/8}
rrbl7   rbl6 rbl7 {rbl_ohm/8}
rrbl8   rbl7 rbl8 {rbl_ohm/8}
crbl1   rbl1 0 {rbl_load_ff*1f/8}
crbl2   rbl2 0 {rbl_load_ff*1f/8}
crbl3   rbl3 0 {rbl_load_ff*1f/8}
crbl4   rbl4 0 {rbl_load_ff*1f/8}
crbl5   rbl5 0 {rbl_load_ff*1f/8}
crbl6   rbl6 0 {rbl_load_ff*1f/8}
crbl7   rbl7 0 {rbl_load_ff*1f/8}
crbl8   rbl8 0 {rbl_load_ff*1f/8}

* ------------------------------------------------------------------------------
* Column periphery
* ------------------------------------------------------------------------------
xpre    pre_n pre_n 0 0 rbl0 vdd_col 0 precharge
xsense  rbl0 vdd_col dout vdd_col 0 sense
xload   dout 0 0 vdd_buf vdd_buf dout_n sky130_fd_sc_hd__inv_1
cdout   dout 0  10f

.save v(rwl8) v(rbl0) v(rbl8) v(dout) v(vdd_cell)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 2p 6n
let supply = v(vdd_cell)[0]
let half = 0.5 * supply
let trip = 0.75 * supply

meas tran rbl_start_v find v(rbl0) at=3.5n
meas tran t_rwl when v(rwl8)=$&half rise=1
meas tran t_trip when v(rbl0)=$&trip fall=1 from=3.5n
meas tran dout_end_v find v(dout) at=6n

* A bitline that was not precharged, or a read that did not reach the
* output, is no read. The figure is then divided by zero, which fails the run.
let read_ok = 1
if rbl_start_v < 0.95 * supply or dout_end_v < 0.9 * supply
  let read_ok = 0
end
let t_rbl_ns = 1e9 * (t_trip - t_rwl) / read_ok
echo "rbl_start_v = $&rbl_start_v"
echo "dout_end_v = $&dout_end_v"
echo "t_rbl_ns = $&t_rbl_ns"
.endc
.end
