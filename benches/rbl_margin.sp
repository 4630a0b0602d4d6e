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
* right after idle. dout29 starts at 1 and falls in cycle 2 as soon as the
* latch opens on the precharged bitline, which gives the output hold time.
* dout30 rises in cycle 2 and may dip in cycle 3 for the same reason.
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
tran 5p 28n 0 50p
let half = 0.5*v(vdd)[0]

meas tran t_up   when v(trip_out)=half rise=1
meas tran t_down when v(trip_out)=half fall=1 from=13n
meas tran v_up   find v(trip_in) at=t_up
meas tran v_down find v(trip_in) at=t_down
let trip_v = (v_up + v_down)/2

* Latch close: le falls at the sense in each read cycle
meas tran t_close2 when v(sense_le)=half fall=1 from=13n
meas tran t_close3 when v(sense_le)=half fall=1 from=18n
meas tran v_rbl2   find v(rbl31) at=t_close2
meas tran v_rbl3   find v(rbl31) at=t_close3
meas tran v_agg2   find v(rbl30) at=t_close2

if v_rbl2 lt v_rbl3
  let v_rbl = v_rbl2
else
  let v_rbl = v_rbl3
end
let margin_mv = (v_rbl - trip_v)*1e3

* Output hold: a dout leaves its old level by a tenth of supply
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran t_clk2   when v(clk)=half rise=3
meas tran t_clk3   when v(clk)=half rise=4
meas tran t_fall2  when v(dout29)=high fall=1 from=13n
meas tran t_rise2  when v(dout30)=low rise=1 from=13n
meas tran v_dip3   min v(dout30) from=18n to=23n
let dout_dip_3_v = v_dip3
let t_hold_fall_ns = (t_fall2 - t_clk2)*1e9
let t_hold_rise_ns = (t_rise2 - t_clk2)*1e9
let t_hold_ns = t_hold_fall_ns
if t_hold_rise_ns lt t_hold_ns
  let t_hold_ns = t_hold_rise_ns
end
if v_dip3 lt high
  meas tran t_dip3 when v(dout30)=high fall=1 from=18n
  let t_hold_dip_ns = (t_dip3 - t_clk3)*1e9
  if t_hold_dip_ns lt t_hold_ns
    let t_hold_ns = t_hold_dip_ns
  end
end
let trip_mv = trip_v*1e3
let rbl_close_mv = v_rbl*1e3
let neighbour_close_mv = v_agg2*1e3
echo "trip_mv = $&trip_mv"
echo "rbl_close_mv = $&rbl_close_mv"
echo "neighbour_close_mv = $&neighbour_close_mv"
echo "margin_mv = $&margin_mv"
echo "t_hold_fall_ns = $&t_hold_fall_ns"
echo "t_hold_rise_ns = $&t_hold_rise_ns"
echo "t_hold_ns = $&t_hold_ns"
echo "dout_dip_3_v = $&dout_dip_3_v"

* Width of a dip through half supply, printed only where there is one
if v_dip3 lt half
  meas tran t_dip_in  when v(dout30)=half fall=1 from=18n
  meas tran t_dip_out when v(dout30)=half rise=last from=18n to=23n
  let dout_dip_3_ps = (t_dip_out - t_dip_in)*1e12
  echo "dout_dip_3_ps = $&dout_dip_3_ps"
end
.endc
.end
