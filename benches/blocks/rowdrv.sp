rowdrv block bench
* ==============================================================================
* rowdrv.sp  Wordline driver delays and standby leakage
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The row under test, the other 63 rows and the kit buffers each have their
* own supply so that the row's standby current can be read alone.
Vdut   vdd_dut   0  {vdd}
Vrows  vdd_rows  0  {vdd}
Vbuf   vdd_buf   0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Read, write, an unselected cycle (pa low) and then standby. The row's own
* address is applied at time zero, which is its leakiest standby state and
* the state of the operating point.
Vpa    pa_src    0  pwl(0 {vdd}  10.8n {vdd}  10.9n 0  15.8n 0  15.9n {vdd})
Vpb    pb_src    0  dc {vdd}
Vrwlen rwlen_src 0  pwl(0 0  2.5n 0  2.6n {vdd}  5.0n {vdd}  5.1n 0  12.5n 0  12.6n {vdd}  15.0n {vdd}  15.1n 0)
Vwwlen wwlen_src 0  pwl(0 0  7.5n 0  7.6n {vdd}  10.0n {vdd}  10.1n 0  12.5n 0  12.6n {vdd}  15.0n {vdd}  15.1n 0)

Xbpa   pa_src    0 0 vdd_buf vdd_buf pa         sky130_fd_sc_hd__buf_2
Xbpb   pb_src    0 0 vdd_buf vdd_buf pb         sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Enable trees
* ------------------------------------------------------------------------------
* Controller output buffer, then one buf_4 into four buf_8, each of which
* drives 16 rows and 10 fF of wire.
Xrctl  rwlen_src 0 0 vdd_buf vdd_buf rwlen_root sky130_fd_sc_hd__buf_4
Xrl1   rwlen_root 0 0 vdd_buf vdd_buf rwlen_l1  sky130_fd_sc_hd__buf_4
Xrl2a  rwlen_l1  0 0 vdd_buf vdd_buf rwlen_b0   sky130_fd_sc_hd__buf_8
Xrl2b  rwlen_l1  0 0 vdd_buf vdd_buf rwlen_b1   sky130_fd_sc_hd__buf_8
Xrl2c  rwlen_l1  0 0 vdd_buf vdd_buf rwlen_b2   sky130_fd_sc_hd__buf_8
Xrl2d  rwlen_l1  0 0 vdd_buf vdd_buf rwlen_b3   sky130_fd_sc_hd__buf_8

Xwctl  wwlen_src 0 0 vdd_buf vdd_buf wwlen_root sky130_fd_sc_hd__buf_4
Xwl1   wwlen_root 0 0 vdd_buf vdd_buf wwlen_l1  sky130_fd_sc_hd__buf_4
Xwl2a  wwlen_l1  0 0 vdd_buf vdd_buf wwlen_b0   sky130_fd_sc_hd__buf_8
Xwl2b  wwlen_l1  0 0 vdd_buf vdd_buf wwlen_b1   sky130_fd_sc_hd__buf_8
Xwl2c  wwlen_l1  0 0 vdd_buf vdd_buf wwlen_b2   sky130_fd_sc_hd__buf_8
Xwl2d  wwlen_l1  0 0 vdd_buf vdd_buf wwlen_b3   sky130_fd_sc_hd__buf_8

Crb0   rwlen_b0  0  10f
Crb1   rwlen_b1  0  10f
Crb2   rwlen_b2  0  10f
Crb3   rwlen_b3  0  10f
Cwb0   wwlen_b0  0  10f
Cwb1   wwlen_b1  0  10f
Cwb2   wwlen_b2  0  10f
Cwb3   wwlen_b3  0  10f

* ------------------------------------------------------------------------------
* Row under test
* ------------------------------------------------------------------------------
Xdut   pa pb rwlen_b0 wwlen_b0 rwl wwl vdd_dut 0 rowdrv

* rwl: 64.6 fF from the extracted tile and 1 kOhm in 8 segments
Rr1    rwl   rwl1  125
Rr2    rwl1  rwl2  125
Rr3    rwl2  rwl3  125
Rr4    rwl3  rwl4  125
Rr5    rwl4  rwl5  125
Rr6    rwl5  rwl6  125
Rr7    rwl6  rwl7  125
Rr8    rwl7  rwl_far 125
Cr1    rwl1  0  8.075f
Cr2    rwl2  0  8.075f
Cr3    rwl3  0  8.075f
Cr4    rwl4  0  8.075f
Cr5    rwl5  0  8.075f
Cr6    rwl6  0  8.075f
Cr7    rwl7  0  8.075f
Cr8    rwl_far 0 8.075f

* wwl: 92.4 fF from the extracted tile and 1 kOhm in 8 segments
Rw1    wwl   wwl1  125
Rw2    wwl1  wwl2  125
Rw3    wwl2  wwl3  125
Rw4    wwl3  wwl4  125
Rw5    wwl4  wwl5  125
Rw6    wwl5  wwl6  125
Rw7    wwl6  wwl7  125
Rw8    wwl7  wwl_far 125
Cw1    wwl1  0  11.55f
Cw2    wwl2  0  11.55f
Cw3    wwl3  0  11.55f
Cw4    wwl4  0  11.55f
Cw5    wwl5  0  11.55f
Cw6    wwl6  0  11.55f
Cw7    wwl7  0  11.55f
Cw8    wwl_far 0 11.55f

* ------------------------------------------------------------------------------
* Other 63 rows
* ------------------------------------------------------------------------------
* Rows 1 to 7 share pb and rows 8, 16 ... 56 share pa with the row under
* test, as the predecoded lines do in the array. Rows 1 and 8 are watched for
* a false rise from charge sharing and carry a lumped wordline load.
Xrow1  0  pb rwlen_b0 wwlen_b0 rwl_row1  wwl_row1  vdd_rows 0 rowdrv
Xrow2  0  pb rwlen_b0 wwlen_b0 rwl_row2  wwl_row2  vdd_rows 0 rowdrv
Xrow3  0  pb rwlen_b0 wwlen_b0 rwl_row3  wwl_row3  vdd_rows 0 rowdrv
Xrow4  0  pb rwlen_b0 wwlen_b0 rwl_row4  wwl_row4  vdd_rows 0 rowdrv
Xrow5  0  pb rwlen_b0 wwlen_b0 rwl_row5  wwl_row5  vdd_rows 0 rowdrv
Xrow6  0  pb rwlen_b0 wwlen_b0 rwl_row6  wwl_row6  vdd_rows 0 rowdrv
Xrow7  0  pb rwlen_b0 wwlen_b0 rwl_row7  wwl_row7  vdd_rows 0 rowdrv
Xrow8  pa 0  rwlen_b0 wwlen_b0 rwl_row8  wwl_row8  vdd_rows 0 rowdrv
Xrow9  0  0  rwlen_b0 wwlen_b0 rwl_row9  wwl_row9  vdd_rows 0 rowdrv
Xrow10 0  0  rwlen_b0 wwlen_b0 rwl_row10 wwl_row10 vdd_rows 0 rowdrv
Xrow11 0  0  rwlen_b0 wwlen_b0 rwl_row11 wwl_row11 vdd_rows 0 rowdrv
Xrow12 0  0  rwlen_b0 wwlen_b0 rwl_row12 wwl_row12 vdd_rows 0 rowdrv
Xrow13 0  0  rwlen_b0 wwlen_b0 rwl_row13 wwl_row13 vdd_rows 0 rowdrv
Xrow14 0  0  rwlen_b0 wwlen_b0 rwl_row14 wwl_row14 vdd_rows 0 rowdrv
Xrow15 0  0  rwlen_b0 wwlen_b0 rwl_row15 wwl_row15 vdd_rows 0 rowdrv
Xrow16 pa 0  rwlen_b1 wwlen_b1 rwl_row16 wwl_row16 vdd_rows 0 rowdrv
Xrow17 0  0  rwlen_b1 wwlen_b1 rwl_row17 wwl_row17 vdd_rows 0 rowdrv
Xrow18 0  0  rwlen_b1 wwlen_b1 rwl_row18 wwl_row18 vdd_rows 0 rowdrv
Xrow19 0  0  rwlen_b1 wwlen_b1 rwl_row19 wwl_row19 vdd_rows 0 rowdrv
Xrow20 0  0  rwlen_b1 wwlen_b1 rwl_row20 wwl_row20 vdd_rows 0 rowdrv
Xrow21 0  0  rwlen_b1 wwlen_b1 rwl_row21 wwl_row21 vdd_rows 0 rowdrv
Xrow22 0  0  rwlen_b1 wwlen_b1 rwl_row22 wwl_row22 vdd_rows 0 rowdrv
Xrow23 0  0  rwlen_b1 wwlen_b1 rwl_row23 wwl_row23 vdd_rows 0 rowdrv
Xrow24 pa 0  rwlen_b1 wwlen_b1 rwl_row24 wwl_row24 vdd_rows 0 rowdrv
Xrow25 0  0  rwlen_b1 wwlen_b1 rwl_row25 wwl_row25 vdd_rows 0 rowdrv
Xrow26 0  0  rwlen_b1 wwlen_b1 rwl_row26 wwl_row26 vdd_rows 0 rowdrv
Xrow27 0  0  rwlen_b1 wwlen_b1 rwl_row27 wwl_row27 vdd_rows 0 rowdrv
Xrow28 0  0  rwlen_b1 wwlen_b1 rwl_row28 wwl_row28 vdd_rows 0 rowdrv
Xrow29 0  0  rwlen_b1 wwlen_b1 rwl_row29 wwl_row29 vdd_rows 0 rowdrv
Xrow30 0  0  rwlen_b1 wwlen_b1 rwl_row30 wwl_row30 vdd_rows 0 rowdrv
Xrow31 0  0  rwlen_b1 wwlen_b1 rwl_row31 wwl_row31 vdd_rows 0 rowdrv
Xrow32 pa 0  rwlen_b2 wwlen_b2 rwl_row32 wwl_row32 vdd_rows 0 rowdrv
Xrow33 0  0  rwlen_b2 wwlen_b2 rwl_row33 wwl_row33 vdd_rows 0 rowdrv
Xrow34 0  0  rwlen_b2 wwlen_b2 rwl_row34 wwl_row34 vdd_rows 0 rowdrv
Xrow35 0  0  rwlen_b2 wwlen_b2 rwl_row35 wwl_row35 vdd_rows 0 rowdrv
Xrow36 0  0  rwlen_b2 wwlen_b2 rwl_row36 wwl_row36 vdd_rows 0 rowdrv
Xrow37 0  0  rwlen_b2 wwlen_b2 rwl_row37 wwl_row37 vdd_rows 0 rowdrv
Xrow38 0  0  rwlen_b2 wwlen_b2 rwl_row38 wwl_row38 vdd_rows 0 rowdrv
Xrow39 0  0  rwlen_b2 wwlen_b2 rwl_row39 wwl_row39 vdd_rows 0 rowdrv
Xrow40 pa 0  rwlen_b2 wwlen_b2 rwl_row40 wwl_row40 vdd_rows 0 rowdrv
Xrow41 0  0  rwlen_b2 wwlen_b2 rwl_row41 wwl_row41 vdd_rows 0 rowdrv
Xrow42 0  0  rwlen_b2 wwlen_b2 rwl_row42 wwl_row42 vdd_rows 0 rowdrv
Xrow43 0  0  rwlen_b2 wwlen_b2 rwl_row43 wwl_row43 vdd_rows 0 rowdrv
Xrow44 0  0  rwlen_b2 wwlen_b2 rwl_row44 wwl_row44 vdd_rows 0 rowdrv
Xrow45 0  0  rwlen_b2 wwlen_b2 rwl_row45 wwl_row45 vdd_rows 0 rowdrv
Xrow46 0  0  rwlen_b2 wwlen_b2 rwl_row46 wwl_row46 vdd_rows 0 rowdrv
Xrow47 0  0  rwlen_b2 wwlen_b2 rwl_row47 wwl_row47 vdd_rows 0 rowdrv
Xrow48 pa 0  rwlen_b3 wwlen_b3 rwl_row48 wwl_row48 vdd_rows 0 rowdrv
Xrow49 0  0  rwlen_b3 wwlen_b3 rwl_row49 wwl_row49 vdd_rows 0 rowdrv
Xrow50 0  0  rwlen_b3 wwlen_b3 rwl_row50 wwl_row50 vdd_rows 0 rowdrv
Xrow51 0  0  rwlen_b3 wwlen_b3 rwl_row51 wwl_row51 vdd_rows 0 rowdrv
Xrow52 0  0  rwlen_b3 wwlen_b3 rwl_row52 wwl_row52 vdd_rows 0 rowdrv
Xrow53 0  0  rwlen_b3 wwlen_b3 rwl_row53 wwl_row53 vdd_rows 0 rowdrv
Xrow54 0  0  rwlen_b3 wwlen_b3 rwl_row54 wwl_row54 vdd_rows 0 rowdrv
Xrow55 0  0  rwlen_b3 wwlen_b3 rwl_row55 wwl_row55 vdd_rows 0 rowdrv
Xrow56 pa 0  rwlen_b3 wwlen_b3 rwl_row56 wwl_row56 vdd_rows 0 rowdrv
Xrow57 0  0  rwlen_b3 wwlen_b3 rwl_row57 wwl_row57 vdd_rows 0 rowdrv
Xrow58 0  0  rwlen_b3 wwlen_b3 rwl_row58 wwl_row58 vdd_rows 0 rowdrv
Xrow59 0  0  rwlen_b3 wwlen_b3 rwl_row59 wwl_row59 vdd_rows 0 rowdrv
Xrow60 0  0  rwlen_b3 wwlen_b3 rwl_row60 wwl_row60 vdd_rows 0 rowdrv
Xrow61 0  0  rwlen_b3 wwlen_b3 rwl_row61 wwl_row61 vdd_rows 0 rowdrv
Xrow62 0  0  rwlen_b3 wwlen_b3 rwl_row62 wwl_row62 vdd_rows 0 rowdrv
Xrow63 0  0  rwlen_b3 wwlen_b3 rwl_row63 wwl_row63 vdd_rows 0 rowdrv

Crwlh1 rwl_row1  0  40f
Cwwlh1 wwl_row1  0  70f
Crwlh8 rwl_row8  0  40f
Cwwlh8 wwl_row8  0  70f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(rwlen_root) v(wwlen_root) v(rwlen_b0) v(wwlen_b0) v(rwl_far) v(wwl_far)
+     v(rwl_row1) v(wwl_row1) v(rwl_row8) v(wwl_row8) v(vdd_dut) i(Vdut) i(Vrows)

.control
* standby leakage
* The stack nodes charge through subthreshold current for microseconds, so a
* short transient overstates it. With the enables low the precharge sets every
* node, and the operating point is the standby state.
op
let leak_row      = -i(Vdut)
let leak_row_mean = -i(Vrows) / 63
echo "leak_row = $&leak_row"
echo "leak_row_mean = $&leak_row_mean"

tran 20p 20n

let vsup  = v(vdd_dut)[0]
let half  = vsup / 2
let low   = vsup / 10
let high  = vsup * 0.9
let errors = 0

* tree delay, controller buffer output to row input
let tree_rise = -1
let tree_fall = -1
meas tran tree_rise trig v(rwlen_root) val=half rise=1 targ v(rwlen_b0) val=half rise=1
meas tran tree_fall trig v(rwlen_root) val=half fall=1 targ v(rwlen_b0) val=half fall=1

* read wordline
let rwl_rise = -1
let rwl_fall = -1
meas tran rwl_rise trig v(rwlen_b0) val=half rise=1 targ v(rwl_far) val=half rise=1
meas tran rwl_fall trig v(rwlen_b0) val=half fall=1 targ v(rwl_far) val=low  fall=1
meas tran rwl_peak max v(rwl_far) from=2.5n to=5n

* write wordline
let wwl_rise = -1
let wwl_fall = -1
meas tran wwl_rise trig v(wwlen_b0) val=half rise=1 targ v(wwl_far) val=half rise=1
meas tran wwl_fall trig v(wwlen_b0) val=half fall=1 targ v(wwl_far) val=low  fall=1
meas tran wwl_peak max v(wwl_far) from=7.5n to=10n

* unselected and half-selected rows
meas tran rwl_unselected max v(rwl_far)  from=12n to=20n
meas tran wwl_unselected max v(wwl_far)  from=12n to=20n
meas tran rwl_half_pb    max v(rwl_row1) from=0 to=20n
meas tran wwl_half_pb    max v(wwl_row1) from=0 to=20n
meas tran rwl_half_pa    max v(rwl_row8) from=0 to=20n
meas tran wwl_half_pa    max v(wwl_row8) from=0 to=20n

* pass checks
if tree_rise lt 0 or tree_fall lt 0
  let errors = errors + 1
end
if rwl_rise lt 0 or rwl_fall lt 0 or rwl_rise gt 0.35e-9 or rwl_peak lt high
  let errors = errors + 1
end
if wwl_rise lt 0 or wwl_fall lt 0 or wwl_peak lt high
  let errors = errors + 1
end
if rwl_unselected gt low or wwl_unselected gt low
  let errors = errors + 1
end
if rwl_half_pb gt low or wwl_half_pb gt low or rwl_half_pa gt low or wwl_half_pa gt low
  let errors = errors + 1
end

echo "tree_rise = $&tree_rise"
echo "tree_fall = $&tree_fall"
echo "rwl_rise = $&rwl_rise"
echo "rwl_fall = $&rwl_fall"
echo "wwl_rise = $&wwl_rise"
echo "wwl_fall = $&wwl_fall"
echo "rwl_unselected = $&rwl_unselected"
echo "wwl_unselected = $&wwl_unselected"
echo "rwl_half_pa = $&rwl_half_pa"
echo "rwl_half_pb = $&rwl_half_pb"
echo "wwl_half_pa = $&wwl_half_pa"
echo "wwl_half_pb = $&wwl_half_pb"
echo "rowdrv_errors = $&errors"
.endc

.end
