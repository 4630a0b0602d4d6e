Nectile read access of the far cell
* ==============================================================================
* read_access.sp  Far cell read after idle and after a read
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
* discharges rbl31 in cycle 4. Cycle 5 reads it again with dout31 already at 1.
* Cycle 7 writes the checkerboard and cycle 10 reads the 0 back. The reads of
* cycles 4 and 10 follow idle cycles with rbl parked low. A read of row 62 in
* cycle 1 sets dout31 to 0 first.
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice
.include build/benches/read_access_stimulus.spice

* KLU runs the macro netlist about twice as fast as the default solver
.options klu

.control
tran 5p 63n 0 50p
let half  = 0.5*v(vdd)[0]
let high  = 0.9*v(vdd)[0]
let low   = 0.1*v(vdd)[0]
let trip  = 0.75*v(vdd)[0]
let ready = 0.95*v(vdd)[0]

* Read of a 1 in cycle 4 (clock rise at 23 ns), after idle cycles
meas tran t_clk1   when v(clk)=half rise=5
meas tran t_tree1  when v(rwlen_g3)=half rise=1 from=22n
meas tran t_rwl1   when v(rwl63_8)=half rise=1 from=22n
meas tran t_rbl1   when v(rbl31)=trip fall=1 from=22n
meas tran t_dout1  when v(dout31)=high rise=1 from=22n
meas tran t_pre1   when v(pre_n)=half rise=1 from=22n
meas tran t_ready1 when v(rbl31_8)=ready rise=1 from=19n
meas tran v_peak1  max v(rbl31) from=21.5n to=t_rwl1

* Read of a 1 after a 1 in cycle 5 (clock rise at 28 ns)
* The latch opens on the precharged bitline before the cell discharges it, so
* dout dips and the read ends at its last rise through 90% of supply. A dip that
* stays above 90% leaves dout valid from the edge, and the read counts as 0 ns.
* A dout still below 90% at the next edge counts as a read of the whole window.
meas tran t_clk11   when v(clk)=half rise=6
meas tran t_rwl11   when v(rwl63_8)=half rise=1 from=27n
meas tran t_pre11   when v(pre_n)=half rise=1 from=27n
meas tran v_peak11  max v(rbl31) from=26.5n to=t_rwl11
meas tran v_after11 find v(rbl31_8) at=t_clk11
meas tran v_dip11   min v(dout31) from=28n to=33n
meas tran v_end11   find v(dout31) at=32.9n
if v_end11 lt high
  let t_dout11 = 33e-9
else
  if v_dip11 lt high
    meas tran t_dout11 when v(dout31)=high rise=last from=28n to=33n
  else
    let t_dout11 = t_clk11
  end
end

* Read of a 0 in cycle 10 (clock rise at 53 ns), after idle cycles
meas tran t_clk0   when v(clk)=half rise=11
meas tran t_dout0  when v(dout31)=low fall=1 from=52n
meas tran t_rwl0   when v(rwl63_8)=half rise=1 from=52n
meas tran t_pre0   when v(pre_n)=half rise=1 from=52n
meas tran t_ready0 when v(rbl31_8)=ready rise=1 from=49n
meas tran v_peak0  max v(rbl31) from=51.5n to=t_rwl0

let t_read_1_ns  = (t_dout1 - t_clk1)*1e9
let t_read_11_ns = (t_dout11 - t_clk11)*1e9
let t_read_0_ns  = (t_dout0 - t_clk0)*1e9
let t_read_ns = t_read_1_ns
if t_read_11_ns gt t_read_ns
  let t_read_ns = t_read_11_ns
end
if t_read_0_ns gt t_read_ns
  let t_read_ns = t_read_0_ns
end
let dout_dip_11_v = v_dip11
let t_stage_tree_ns     = (t_tree1 - t_clk1)*1e9
let t_stage_wordline_ns = (t_rwl1 - t_tree1)*1e9
let t_stage_bitline_ns  = (t_rbl1 - t_rwl1)*1e9
let t_stage_sense_ns    = (t_dout1 - t_rbl1)*1e9

* Precharge off to far wordline rise, the least of the three reads
let t_pre_to_rwl_ps = (t_rwl1 - t_pre1)*1e12
if (t_rwl11 - t_pre11)*1e12 lt t_pre_to_rwl_ps
  let t_pre_to_rwl_ps = (t_rwl11 - t_pre11)*1e12
end
if (t_rwl0 - t_pre0)*1e12 lt t_pre_to_rwl_ps
  let t_pre_to_rwl_ps = (t_rwl0 - t_pre0)*1e12
end

* Parked rbl31 at 95% of supply at its far end, against the edge of each read
* after idle; negative is before the edge
let t_rbl_ready_ns = (t_ready1 - t_clk1)*1e9
if (t_ready0 - t_clk0)*1e9 gt t_rbl_ready_ns
  let t_rbl_ready_ns = (t_ready0 - t_clk0)*1e9
end

* rbl31 above supply before the wordline rises, the highest of the three reads
let v_peak = v_peak1
if v_peak11 gt v_peak
  let v_peak = v_peak11
end
if v_peak0 gt v_peak
  let v_peak = v_peak0
end
let rbl_over_mv = (v_peak - v(vdd)[0])*1e3

* Far end of rbl31 at the edge of the read that follows a discharging read
let rbl_after_read_pct = 100*v_after11/v(vdd)[0]

echo "t_read_1_ns = $&t_read_1_ns"
echo "t_read_11_ns = $&t_read_11_ns"
echo "t_read_0_ns = $&t_read_0_ns"
echo "t_read_ns = $&t_read_ns"
echo "t_stage_tree_ns = $&t_stage_tree_ns"
echo "t_stage_wordline_ns = $&t_stage_wordline_ns"
echo "t_stage_bitline_ns = $&t_stage_bitline_ns"
echo "t_stage_sense_ns = $&t_stage_sense_ns"
echo "t_pre_to_rwl_ps = $&t_pre_to_rwl_ps"
echo "t_rbl_ready_ns = $&t_rbl_ready_ns"
echo "rbl_over_mv = $&rbl_over_mv"
echo "rbl_after_read_pct = $&rbl_after_read_pct"
echo "dout_dip_11_v = $&dout_dip_11_v"

* Dip of every dout that holds a 1 through cycle 5: row 63 stores 1 in the
* odd columns. The deepest is printed with its column, and its width below
* half supply where it crosses.
let dip_v = v(vdd)[0]
let dip_column = -1
foreach column 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31
  meas tran v_dip min v(dout$column) from=28n to=33n
  if v_dip lt dip_v
    let dip_v = v_dip
    let dip_column = $column
  end
end
let dout_dip_v = dip_v
echo "dout_dip_v = $&dout_dip_v"
echo "dout_dip_column = $&dip_column"
if dip_v lt half
  let worst = dip_column
  meas tran t_dip_in  when v(dout$&worst)=half fall=1 from=28n
  meas tran t_dip_out when v(dout$&worst)=half rise=last from=28n to=33n
  let dout_dip_ps = (t_dip_out - t_dip_in)*1e12
  echo "dout_dip_ps = $&dout_dip_ps"
end
.endc
.end
