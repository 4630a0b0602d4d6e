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
vrbl    rbl_far 0   pwl(0 {vdd}  1n {vdd}  {1n+tramp} 0  {1n+2*tramp} {vdd})

* ------------------------------------------------------------------------------
* Sense under test and its load
* ------------------------------------------------------------------------------
* le is tied high, so the latch is transparent and dout follows the
* skewed inverter.
xsense  rbl vdd dout vdd 0 sense
xload   dout 0 0 vload vload dout_n sky130_fd_sc_hd__inv_1
cdout   dout 0  10f

* rbl from the extracted tile: 65.6 fF and 400 Ohm in 8 segments, driven
* from the far end as the cell drives it
rb1     rbl     rbl1    50
rb2     rbl1    rbl2    50
rb3     rbl2    rbl3    50
rb4     rbl3    rbl4    50
rb5     rbl4    rbl5    50
rb6     rbl5    rbl6    50
rb7     rbl6    rbl7    50
rb8     rbl7    rbl_far 50
cb1     rbl1    0   8.2f
cb2     rbl2    0   8.2f
cb3     rbl3    0   8.2f
cb4     rbl4    0   8.2f
cb5     rbl5    0   8.2f
cb6     rbl6    0   8.2f
cb7     rbl7    0   8.2f
cb8     rbl_far 0   8.2f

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
