Nectile write time of the far cell
* ==============================================================================
* write_time.sp  Far cell written both ways through its bitlines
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
* Row 63 starts as the checkerboard (column 31 stores 0). Cycle 2 writes the
* inverse, so q of the far cell rises; cycle 4 writes it back, so qb rises.
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice
.include build/benches/write_time_stimulus.spice

* KLU runs the macro netlist about twice as fast as the default solver
.options klu

.control
tran 5p 33n 0 50p
let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]

meas tran t_wwl1 when v(wwl63_8)=half rise=1 from=12n
meas tran t_q1   when v(xtile.xcell_r63_c31.q)=high rise=1 from=12n
meas tran t_wwl0 when v(wwl63_8)=half rise=1 from=22n
meas tran t_q0   when v(xtile.xcell_r63_c31.qb)=high rise=1 from=22n

let t_write_1_ns = (t_q1 - t_wwl1)*1e9
let t_write_0_ns = (t_q0 - t_wwl0)*1e9
if t_write_1_ns gt t_write_0_ns
  let t_write_ns = t_write_1_ns
else
  let t_write_ns = t_write_0_ns
end
echo "t_write_1_ns = $&t_write_1_ns"
echo "t_write_0_ns = $&t_write_0_ns"
echo "t_write_ns = $&t_write_ns"
.endc
.end
