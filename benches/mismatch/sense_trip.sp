Nectile sense trip point under mismatch
* ==============================================================================
* sense_trip.sp  Skewed inverter trip point, one sample
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* A 12 ns ramp each way. The output lags the ramp in opposite directions on
* the two sweeps, so their mean is the trip point.
.param tramp = 12n

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vload   vload   0   {vdd}
vrbl    rbl     0   pwl(0 {vdd}  1n {vdd}  {1n+tramp} 0  {1n+2*tramp} {vdd})

* ------------------------------------------------------------------------------
* Sense under test and its load
* ------------------------------------------------------------------------------
* le is tied high, so the latch is transparent and dout follows the
* skewed inverter.
xsense  rbl vdd dout vdd 0 sense
xload   dout 0 0 vload vload dout_n sky130_fd_sc_hd__inv_1
cdout   dout 0  10f

.save v(rbl) v(dout) v(vdd)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 2p 25n
let half = 0.5 * v(vdd)[0]

meas tran t_up   when v(dout)=$&half rise=1
meas tran t_down when v(dout)=$&half fall=1
meas tran v_up   find v(rbl) at=t_up
meas tran v_down find v(rbl) at=t_down

let trip_mv = 500 * (v_up + v_down)
let trip_fraction = trip_mv / (1000 * v(vdd)[0])
echo "trip_mv = $&trip_mv"
echo "trip_fraction = $&trip_fraction"
.endc
.end
