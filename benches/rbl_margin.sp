Nectile read bitline margin, non-discharging read
* ==============================================================================
* rbl_margin.sp  Victim bitline above the sense trip at latch close
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Macro, controller, harness and sequence
* ------------------------------------------------------------------------------
* The far cell stores 0 and the 63 cells above it store 1, so they leak onto
* rbl31. Column 30 and an added column beyond 31 store 1 in row 63 and
* discharge on both sides of the victim. Cycles 2 and 3 read row 63, the first
* right after idle, cycle 4 reads row 62, which discharges rbl31, and cycle 5
* reads row 63 again. dout29 starts at 1 and falls in cycle 2 as soon as the
* latch opens on the precharged bitline, which gives the output hold time, as
* does dout31 falling in cycle 5. dout30 rises in cycle 2 and may dip in
* cycles 3 and 5 for the same reason.
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice
.include build/macro/nectile_aggressor.spice
.include build/benches/rbl_margin_stimulus.spice
.ic v(xcell_agg.q)={vdd} v(xcell_agg.qb)=0

* ------------------------------------------------------------------------------
* Trip point of the sense
* ------------------------------------------------------------------------------
* A spare sense, transparent, on a slow ramp down and up again. The two
* crossings lag the ramp in opposite directions and their mean is the trip.
vtrip   trip_in 0 pwl(0 {vdd} 1n {vdd} 13n 0 25n {vdd})
xtrip   trip_in vdd trip_out vdd vss sense
xtripld trip_out vss vss vdrv vdrv trip_out_b sky130_fd_sc_hd__inv_1
ctripld trip_out vss 10f
.save v(trip_in) v(trip_out) v(rbl_agg)

* KLU runs the macro netlist about twice as fast as the default solver
.options klu

.control
tran 5p 38n 0 50p
let half = 0.5*v(vdd)[0]

meas tran t_up   when v(trip_out)=half rise=1
meas tran t_down when v(trip_out)=half fall=1 from=13n
meas tran v_up   find v(trip_in) at=t_up
meas tran v_down find v(trip_in) at=t_down
let trip_v = (v_up + v_down)/2

* Latch close: le falls at the sense in each read of row 63
meas tran t_close2 when v(sense_le)=half fall=1 from=13n
meas tran t_close3 when v(sense_le)=half fall=1 from=18n
meas tran t_close5 when v(sense_le)=half fall=1 from=28n
meas tran v_rbl2   find v(rbl31) at=t_close2
meas tran v_rbl3   find v(rbl31) at=t_close3
meas tran v_rbl5   find v(rbl31) at=t_close5
meas tran v_agg2   find v(rbl30) at=t_close2

let v_rbl = v_rbl2
if v_rbl3 lt v_rbl
  let v_rbl = v_rbl3
end
if v_rbl5 lt v_rbl
  let v_rbl = v_rbl5
end
let margin_mv = (v_rbl - trip_v)*1e3

* Precharge off to far wordline rise, and rbl31 above supply before the
* wordline rises, in each read of row 63
meas tran t_clk2   when v(clk)=half rise=3
meas tran t_clk3   when v(clk)=half rise=4
meas tran t_clk5   when v(clk)=half rise=6
let t_pre_to_rwl_ps = 1e6
let v_peak = 0
foreach start 12.5e-9 17.5e-9 27.5e-9
  meas tran t_pre when v(pre_n)=half rise=1 from=$start
  meas tran t_rwl when v(rwl63_8)=half rise=1 from=$start
  meas tran v_top max v(rbl31) from=$start to=t_rwl
  if (t_rwl - t_pre)*1e12 lt t_pre_to_rwl_ps
    let t_pre_to_rwl_ps = (t_rwl - t_pre)*1e12
  end
  if v_top gt v_peak
    let v_peak = v_top
  end
end
let rbl_over_mv = (v_peak - v(vdd)[0])*1e3

* Output hold: a dout leaves its old level by a tenth of supply
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_fall2  when v(dout29)=high fall=1 from=13n
meas tran t_rise2  when v(dout30)=low rise=1 from=13n
meas tran t_fall5  when v(dout31)=high fall=1 from=28n
meas tran v_dip3   min v(dout30) from=18n to=23n
meas tran v_dip5   min v(dout30) from=28n to=33n
let t_hold_fall_ns = (t_fall2 - t_clk2)*1e9
let t_hold_rise_ns = (t_rise2 - t_clk2)*1e9
let t_hold_ns = t_hold_fall_ns
if t_hold_rise_ns lt t_hold_ns
  let t_hold_ns = t_hold_rise_ns
end
if (t_fall5 - t_clk5)*1e9 lt t_hold_ns
  let t_hold_ns = (t_fall5 - t_clk5)*1e9
end
if v_dip3 lt high
  meas tran t_dip3 when v(dout30)=high fall=1 from=18n
  if (t_dip3 - t_clk3)*1e9 lt t_hold_ns
    let t_hold_ns = (t_dip3 - t_clk3)*1e9
  end
end
if v_dip5 lt high
  meas tran t_dip5 when v(dout30)=high fall=1 from=28n
  if (t_dip5 - t_clk5)*1e9 lt t_hold_ns
    let t_hold_ns = (t_dip5 - t_clk5)*1e9
  end
end

* dout30 is the only column of row 63 that holds a 1 through a read
let dout_dip_v = v_dip3
let dip_start = 18e-9
if v_dip5 lt dout_dip_v
  let dout_dip_v = v_dip5
  let dip_start = 28e-9
end
let dip_stop = dip_start + 5e-9
let trip_mv = trip_v*1e3
let rbl_close_mv = v_rbl*1e3
let neighbour_close_mv = v_agg2*1e3
echo "trip_mv = $&trip_mv"
echo "rbl_close_mv = $&rbl_close_mv"
let rbl_close_after_read_mv = v_rbl5*1e3
echo "rbl_close_after_read_mv = $&rbl_close_after_read_mv"
echo "neighbour_close_mv = $&neighbour_close_mv"
echo "margin_mv = $&margin_mv"
echo "t_pre_to_rwl_ps = $&t_pre_to_rwl_ps"
echo "rbl_over_mv = $&rbl_over_mv"
echo "t_hold_fall_ns = $&t_hold_fall_ns"
echo "t_hold_rise_ns = $&t_hold_rise_ns"
echo "t_hold_ns = $&t_hold_ns"
echo "dout_dip_v = $&dout_dip_v"

* Width of a dip through half supply, printed only where there is one
if dout_dip_v lt half
  meas tran t_dip_in  when v(dout30)=half fall=1 from=$&dip_start
  meas tran t_dip_out when v(dout30)=half rise=last from=$&dip_start to=$&dip_stop
  let dout_dip_ps = (t_dip_out - t_dip_in)*1e12
  echo "dout_dip_ps = $&dout_dip_ps"
end
.endc
.end
