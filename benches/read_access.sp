Nectile read access of the far cell
* ==============================================================================
* read_access.sp  Far cell read as first access after idle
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
* Row 63 holds the inverse checkerboard, so column 31 stores 1 and its read
* discharges rbl31 in cycle 4. Cycle 7 writes the checkerboard and cycle 10
* reads the 0 back. Both reads follow idle cycles with rbl parked low. A read
* of row 62 in cycle 1 sets dout31 to 0 first.
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice
.include build/benches/read_access_stimulus.spice

* KLU runs the macro netlist about twice as fast as the default solver
.options klu

.control
tran 5p 63n 0 50p
let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
let trip = 0.75*v(vdd)[0]

* Read of a 1 in cycle 4 (clock rise at 23 ns)
meas tran t_clk1   when v(clk)=half rise=5
meas tran t_tree1  when v(rwlen_g3)=half rise=1 from=22n
meas tran t_rwl1   when v(rwl63_8)=half rise=1 from=22n
meas tran t_rbl1   when v(rbl31)=trip fall=1 from=22n
meas tran t_dout1  when v(dout31)=high rise=1 from=22n
meas tran t_pre1   when v(pre_n)=half rise=1 from=22n
meas tran t_rwlnear1 when v(rwl63)=half rise=1 from=22n

* Read of a 0 in cycle 10 (clock rise at 53 ns)
meas tran t_clk0   when v(clk)=half rise=11
meas tran t_dout0  when v(dout31)=low fall=1 from=52n

let t_read_1_ns  = (t_dout1 - t_clk1)*1e9
let t_read_0_ns  = (t_dout0 - t_clk0)*1e9
if t_read_1_ns gt t_read_0_ns
  let t_read_ns = t_read_1_ns
else
  let t_read_ns = t_read_0_ns
end
let t_stage_tree_ns     = (t_tree1 - t_clk1)*1e9
let t_stage_wordline_ns = (t_rwl1 - t_tree1)*1e9
let t_stage_bitline_ns  = (t_rbl1 - t_rwl1)*1e9
let t_stage_sense_ns    = (t_dout1 - t_rbl1)*1e9
let t_pre_to_rwl_ps     = (t_rwlnear1 - t_pre1)*1e12

echo "t_read_1_ns = $&t_read_1_ns"
echo "t_read_0_ns = $&t_read_0_ns"
echo "t_read_ns = $&t_read_ns"
echo "t_stage_tree_ns = $&t_stage_tree_ns"
echo "t_stage_wordline_ns = $&t_stage_wordline_ns"
echo "t_stage_bitline_ns = $&t_stage_bitline_ns"
echo "t_stage_sense_ns = $&t_stage_sense_ns"
echo "t_pre_to_rwl_ps = $&t_pre_to_rwl_ps"
.endc
.end
