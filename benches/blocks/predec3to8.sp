predec3to8 block bench
* ==============================================================================
* predec3to8.sp  Predecoder delay against the wordline fall
* ==============================================================================

* ------------------------------------------------------------------------------
* Wordline load
* ------------------------------------------------------------------------------
.subckt wordline near far ctotal=40f
R1  near n1   125
R2  n1   n2   125
R3  n2   n3   125
R4  n3   n4   125
R5  n4   n5   125
R6  n5   n6   125
R7  n6   n7   125
R8  n7   far  125
C1  n1   0    {ctotal/8}
C2  n2   0    {ctotal/8}
C3  n3   0    {ctotal/8}
C4  n4   0    {ctotal/8}
C5  n5   0    {ctotal/8}
C6  n6   0    {ctotal/8}
C7  n7   0    {ctotal/8}
C8  far  0    {ctotal/8}
.ends

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdut   vdd_dut   0  {vdd}
Vrows  vdd_rows  0  {vdd}
Vbuf   vdd_buf   0  {vdd}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* Reads and writes alternate over the addresses 0, 7, 0, 1, 2, 4, 5, 2. The address
* moves with the falling enable, as the latched controller outputs do, and
* both leave through the same kind of controller buffer.
Va2    a2_src    0  pwl(0 0  5.0n 0  5.1n {vdd}  10.0n {vdd}  10.1n 0  25.0n 0  25.1n {vdd}  35.0n {vdd}  35.1n 0)
Va1    a1_src    0  pwl(0 0  5.0n 0  5.1n {vdd}  10.0n {vdd}  10.1n 0  20.0n 0  20.1n {vdd}  25.0n {vdd}  25.1n 0  35.0n 0  35.1n {vdd})
Va0    a0_src    0  pwl(0 0  5.0n 0  5.1n {vdd}  10.0n {vdd}  10.1n 0  15.0n 0  15.1n {vdd}  20.0n {vdd}  20.1n 0  30.0n 0  30.1n {vdd}  35.0n {vdd}  35.1n 0)
Vrwlen rwlen_src 0  pwl(0 0  2.5n 0  2.6n {vdd}  5.0n {vdd}  5.1n 0  12.5n 0  12.6n {vdd}  15.0n {vdd}  15.1n 0  22.5n 0  22.6n {vdd}  25.0n {vdd}  25.1n 0  32.5n 0  32.6n {vdd}  35.0n {vdd}  35.1n 0)
Vwwlen wwlen_src 0  pwl(0 0  7.5n 0  7.6n {vdd}  10.0n {vdd}  10.1n 0  17.5n 0  17.6n {vdd}  20.0n {vdd}  20.1n 0  27.5n 0  27.6n {vdd}  30.0n {vdd}  30.1n 0  37.5n 0  37.6n {vdd}  40.0n {vdd}  40.1n 0)
Vpb    pb_src    0  dc {vdd}

Xba2   a2_src    0 0 vdd_buf vdd_buf a2         sky130_fd_sc_hd__buf_4
Xba1   a1_src    0 0 vdd_buf vdd_buf a1         sky130_fd_sc_hd__buf_4
Xba0   a0_src    0 0 vdd_buf vdd_buf a0         sky130_fd_sc_hd__buf_4
Xbpb   pb_src    0 0 vdd_buf vdd_buf pb         sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Enable trees
* ------------------------------------------------------------------------------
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
* Predecoder under test
* ------------------------------------------------------------------------------
Xdut   a2 a1 a0 rwlen_b0 wwlen_b0 p7 p6 p5 p4 p3 p2 p1 p0 vdd_dut 0 predec3to8

Cp7    p7  0  20f
Cp6    p6  0  20f
Cp5    p5  0  20f
Cp4    p4  0  20f
Cp3    p3  0  20f
Cp2    p2  0  20f
Cp1    p1  0  20f
Cp0    p0  0  20f

* ------------------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------------------
* Every predecoded line drives its 8 rows. Only pb0 is high, so rows 0 to 7
* are the ones that can rise, and they carry their wordline loads.
Xrow0  p0 pb rwlen_b0 wwlen_b0 rwl0   wwl0   vdd_rows 0 rowdrv
Xrow1  p1 pb rwlen_b0 wwlen_b0 rwl1   wwl1   vdd_rows 0 rowdrv
Xrow2  p2 pb rwlen_b0 wwlen_b0 rwl2   wwl2   vdd_rows 0 rowdrv
Xrow3  p3 pb rwlen_b0 wwlen_b0 rwl3   wwl3   vdd_rows 0 rowdrv
Xrow4  p4 pb rwlen_b0 wwlen_b0 rwl4   wwl4   vdd_rows 0 rowdrv
Xrow5  p5 pb rwlen_b0 wwlen_b0 rwl5   wwl5   vdd_rows 0 rowdrv
Xrow6  p6 pb rwlen_b0 wwlen_b0 rwl6   wwl6   vdd_rows 0 rowdrv
Xrow7  p7 pb rwlen_b0 wwlen_b0 rwl7   wwl7   vdd_rows 0 rowdrv
Xrow8  p0 0  rwlen_b0 wwlen_b0 rwl_idle8 wwl_idle8 vdd_rows 0 rowdrv
Xrow9  p1 0  rwlen_b0 wwlen_b0 rwl_idle9 wwl_idle9 vdd_rows 0 rowdrv
Xrow10 p2 0  rwlen_b0 wwlen_b0 rwl_idle10 wwl_idle10 vdd_rows 0 rowdrv
Xrow11 p3 0  rwlen_b0 wwlen_b0 rwl_idle11 wwl_idle11 vdd_rows 0 rowdrv
Xrow12 p4 0  rwlen_b0 wwlen_b0 rwl_idle12 wwl_idle12 vdd_rows 0 rowdrv
Xrow13 p5 0  rwlen_b0 wwlen_b0 rwl_idle13 wwl_idle13 vdd_rows 0 rowdrv
Xrow14 p6 0  rwlen_b0 wwlen_b0 rwl_idle14 wwl_idle14 vdd_rows 0 rowdrv
Xrow15 p7 0  rwlen_b0 wwlen_b0 rwl_idle15 wwl_idle15 vdd_rows 0 rowdrv
Xrow16 p0 0  rwlen_b1 wwlen_b1 rwl_idle16 wwl_idle16 vdd_rows 0 rowdrv
Xrow17 p1 0  rwlen_b1 wwlen_b1 rwl_idle17 wwl_idle17 vdd_rows 0 rowdrv
Xrow18 p2 0  rwlen_b1 wwlen_b1 rwl_idle18 wwl_idle18 vdd_rows 0 rowdrv
Xrow19 p3 0  rwlen_b1 wwlen_b1 rwl_idle19 wwl_idle19 vdd_rows 0 rowdrv
Xrow20 p4 0  rwlen_b1 wwlen_b1 rwl_idle20 wwl_idle20 vdd_rows 0 rowdrv
Xrow21 p5 0  rwlen_b1 wwlen_b1 rwl_idle21 wwl_idle21 vdd_rows 0 rowdrv
Xrow22 p6 0  rwlen_b1 wwlen_b1 rwl_idle22 wwl_idle22 vdd_rows 0 rowdrv
Xrow23 p7 0  rwlen_b1 wwlen_b1 rwl_idle23 wwl_idle23 vdd_rows 0 rowdrv
Xrow24 p0 0  rwlen_b1 wwlen_b1 rwl_idle24 wwl_idle24 vdd_rows 0 rowdrv
Xrow25 p1 0  rwlen_b1 wwlen_b1 rwl_idle25 wwl_idle25 vdd_rows 0 rowdrv
Xrow26 p2 0  rwlen_b1 wwlen_b1 rwl_idle26 wwl_idle26 vdd_rows 0 rowdrv
Xrow27 p3 0  rwlen_b1 wwlen_b1 rwl_idle27 wwl_idle27 vdd_rows 0 rowdrv
Xrow28 p4 0  rwlen_b1 wwlen_b1 rwl_idle28 wwl_idle28 vdd_rows 0 rowdrv
Xrow29 p5 0  rwlen_b1 wwlen_b1 rwl_idle29 wwl_idle29 vdd_rows 0 rowdrv
Xrow30 p6 0  rwlen_b1 wwlen_b1 rwl_idle30 wwl_idle30 vdd_rows 0 rowdrv
Xrow31 p7 0  rwlen_b1 wwlen_b1 rwl_idle31 wwl_idle31 vdd_rows 0 rowdrv
Xrow32 p0 0  rwlen_b2 wwlen_b2 rwl_idle32 wwl_idle32 vdd_rows 0 rowdrv
Xrow33 p1 0  rwlen_b2 wwlen_b2 rwl_idle33 wwl_idle33 vdd_rows 0 rowdrv
Xrow34 p2 0  rwlen_b2 wwlen_b2 rwl_idle34 wwl_idle34 vdd_rows 0 rowdrv
Xrow35 p3 0  rwlen_b2 wwlen_b2 rwl_idle35 wwl_idle35 vdd_rows 0 rowdrv
Xrow36 p4 0  rwlen_b2 wwlen_b2 rwl_idle36 wwl_idle36 vdd_rows 0 rowdrv
Xrow37 p5 0  rwlen_b2 wwlen_b2 rwl_idle37 wwl_idle37 vdd_rows 0 rowdrv
Xrow38 p6 0  rwlen_b2 wwlen_b2 rwl_idle38 wwl_idle38 vdd_rows 0 rowdrv
Xrow39 p7 0  rwlen_b2 wwlen_b2 rwl_idle39 wwl_idle39 vdd_rows 0 rowdrv
Xrow40 p0 0  rwlen_b2 wwlen_b2 rwl_idle40 wwl_idle40 vdd_rows 0 rowdrv
Xrow41 p1 0  rwlen_b2 wwlen_b2 rwl_idle41 wwl_idle41 vdd_rows 0 rowdrv
Xrow42 p2 0  rwlen_b2 wwlen_b2 rwl_idle42 wwl_idle42 vdd_rows 0 rowdrv
Xrow43 p3 0  rwlen_b2 wwlen_b2 rwl_idle43 wwl_idle43 vdd_rows 0 rowdrv
Xrow44 p4 0  rwlen_b2 wwlen_b2 rwl_idle44 wwl_idle44 vdd_rows 0 rowdrv
Xrow45 p5 0  rwlen_b2 wwlen_b2 rwl_idle45 wwl_idle45 vdd_rows 0 rowdrv
Xrow46 p6 0  rwlen_b2 wwlen_b2 rwl_idle46 wwl_idle46 vdd_rows 0 rowdrv
Xrow47 p7 0  rwlen_b2 wwlen_b2 rwl_idle47 wwl_idle47 vdd_rows 0 rowdrv
Xrow48 p0 0  rwlen_b3 wwlen_b3 rwl_idle48 wwl_idle48 vdd_rows 0 rowdrv
Xrow49 p1 0  rwlen_b3 wwlen_b3 rwl_idle49 wwl_idle49 vdd_rows 0 rowdrv
Xrow50 p2 0  rwlen_b3 wwlen_b3 rwl_idle50 wwl_idle50 vdd_rows 0 rowdrv
Xrow51 p3 0  rwlen_b3 wwlen_b3 rwl_idle51 wwl_idle51 vdd_rows 0 rowdrv
Xrow52 p4 0  rwlen_b3 wwlen_b3 rwl_idle52 wwl_idle52 vdd_rows 0 rowdrv
Xrow53 p5 0  rwlen_b3 wwlen_b3 rwl_idle53 wwl_idle53 vdd_rows 0 rowdrv
Xrow54 p6 0  rwlen_b3 wwlen_b3 rwl_idle54 wwl_idle54 vdd_rows 0 rowdrv
Xrow55 p7 0  rwlen_b3 wwlen_b3 rwl_idle55 wwl_idle55 vdd_rows 0 rowdrv
Xrow56 p0 0  rwlen_b3 wwlen_b3 rwl_idle56 wwl_idle56 vdd_rows 0 rowdrv
Xrow57 p1 0  rwlen_b3 wwlen_b3 rwl_idle57 wwl_idle57 vdd_rows 0 rowdrv
Xrow58 p2 0  rwlen_b3 wwlen_b3 rwl_idle58 wwl_idle58 vdd_rows 0 rowdrv
Xrow59 p3 0  rwlen_b3 wwlen_b3 rwl_idle59 wwl_idle59 vdd_rows 0 rowdrv
Xrow60 p4 0  rwlen_b3 wwlen_b3 rwl_idle60 wwl_idle60 vdd_rows 0 rowdrv
Xrow61 p5 0  rwlen_b3 wwlen_b3 rwl_idle61 wwl_idle61 vdd_rows 0 rowdrv
Xrow62 p6 0  rwlen_b3 wwlen_b3 rwl_idle62 wwl_idle62 vdd_rows 0 rowdrv
Xrow63 p7 0  rwlen_b3 wwlen_b3 rwl_idle63 wwl_idle63 vdd_rows 0 rowdrv

Xrwl0  rwl0 rwl0_far wordline ctotal=40f
Xwwl0  wwl0 wwl0_far wordline ctotal=70f
Xrwl1  rwl1 rwl1_far wordline ctotal=40f
Xwwl1  wwl1 wwl1_far wordline ctotal=70f
Xrwl2  rwl2 rwl2_far wordline ctotal=40f
Xwwl2  wwl2 wwl2_far wordline ctotal=70f
Xrwl3  rwl3 rwl3_far wordline ctotal=40f
Xwwl3  wwl3 wwl3_far wordline ctotal=70f
Xrwl4  rwl4 rwl4_far wordline ctotal=40f
Xwwl4  wwl4 wwl4_far wordline ctotal=70f
Xrwl5  rwl5 rwl5_far wordline ctotal=40f
Xwwl5  wwl5 wwl5_far wordline ctotal=70f
Xrwl6  rwl6 rwl6_far wordline ctotal=40f
Xwwl6  wwl6 wwl6_far wordline ctotal=70f
Xrwl7  rwl7 rwl7_far wordline ctotal=40f
Xwwl7  wwl7 wwl7_far wordline ctotal=70f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.save v(vdd_dut) v(a2) v(a1) v(a0) v(xdut.a0_true) v(rwlen_b0) v(wwlen_b0) v(p0)
+     v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(rwl0_far)
+     v(rwl1_far) v(rwl2_far) v(rwl4_far) v(rwl5_far) v(rwl7_far) v(wwl0_far) v(wwl1_far) v(wwl2_far)
+     v(wwl4_far) v(wwl5_far) v(wwl7_far)

+     i(Vdut)

.control
* standby leakage at address 0, from the operating point
op
let leak_predec = -i(Vdut)
echo "predec_leak = $&leak_predec"

tran 20p 43.0n

let vsup  = v(vdd_dut)[0]
let half  = vsup / 2
let low   = vsup / 10
let high  = vsup * 0.9
let errors       = 0
let first_move   = 1
let delay_max    = 0
let settle_max   = 0
let wl_margin    = 1
let setup_margin = 1
let glitch_peak  = 0

* address pin to latch output, the wait for the latch included
meas tran input_rise trig v(a0) val=half rise=1 targ v(xdut.a0_true) val=half rise=1
meas tran input_fall trig v(a0) val=half fall=1 targ v(xdut.a0_true) val=half fall=1

* Every figure is timed from the address pin. moved sums the departure of
* all eight lines from their old levels, so its crossing of 10% of vdd is
* the first move of any line, glitches included.
* address 0 to 7, rwl0 falling
let wl_low_1 = -1
let old_fall_1 = -1
let new_rise_1 = -1
let move_1 = -1
let old_settle_1 = -1
let new_settle_1 = -1
let glitch_1 = -1
let en_rise_1 = -1
let others_1 = v(p1) + v(p2) + v(p3) + v(p4) + v(p5) + v(p6)
let moved_1  = others_1 + vsup - v(p0) + v(p7)
meas tran wl_low_1     trig v(a0) val=half td=5.0n cross=1 targ v(rwl0_far) val=low td=5.0n fall=1
meas tran old_fall_1   trig v(a0) val=half td=5.0n cross=1 targ v(p0) val=half td=5.0n fall=1
meas tran new_rise_1   trig v(a0) val=half td=5.0n cross=1 targ v(p7) val=half td=5.0n rise=1
meas tran move_1       trig v(a0) val=half td=5.0n cross=1 targ moved_1 val=low td=5.0n rise=1
meas tran old_settle_1 trig v(a0) val=half td=5.0n cross=1 targ v(p0) val=low  td=5.0n fall=1
meas tran new_settle_1 trig v(a0) val=half td=5.0n cross=1 targ v(p7) val=high td=5.0n rise=1
meas tran en_rise_1    trig v(a0) val=half td=5.0n cross=1 targ v(wwlen_b0) val=half td=5.0n rise=1
meas tran glitch_1     max others_1 from=5.0n to=7.5n
if wl_low_1 lt 0 or old_fall_1 lt 0 or new_rise_1 lt 0 or move_1 lt 0
  let errors = errors + 1
end
if old_settle_1 lt 0 or new_settle_1 lt 0 or en_rise_1 lt 0
  let errors = errors + 1
end
let settle_1 = old_settle_1
if new_settle_1 gt settle_1
  let settle_1 = new_settle_1
end
if move_1 lt first_move
  let first_move = move_1
end
if old_fall_1 gt delay_max
  let delay_max = old_fall_1
end
if new_rise_1 gt delay_max
  let delay_max = new_rise_1
end
if settle_1 gt settle_max
  let settle_max = settle_1
end
if move_1 - wl_low_1 lt wl_margin
  let wl_margin = move_1 - wl_low_1
end
if en_rise_1 - settle_1 lt setup_margin
  let setup_margin = en_rise_1 - settle_1
end
if glitch_1 gt glitch_peak
  let glitch_peak = glitch_1
end

* address 7 to 0, wwl7 falling
let wl_low_2 = -1
let old_fall_2 = -1
let new_rise_2 = -1
let move_2 = -1
let old_settle_2 = -1
let new_settle_2 = -1
let glitch_2 = -1
let en_rise_2 = -1
let others_2 = v(p1) + v(p2) + v(p3) + v(p4) + v(p5) + v(p6)
let moved_2  = others_2 + vsup - v(p7) + v(p0)
meas tran wl_low_2     trig v(a0) val=half td=10.0n cross=1 targ v(wwl7_far) val=low td=10.0n fall=1
meas tran old_fall_2   trig v(a0) val=half td=10.0n cross=1 targ v(p7) val=half td=10.0n fall=1
meas tran new_rise_2   trig v(a0) val=half td=10.0n cross=1 targ v(p0) val=half td=10.0n rise=1
meas tran move_2       trig v(a0) val=half td=10.0n cross=1 targ moved_2 val=low td=10.0n rise=1
meas tran old_settle_2 trig v(a0) val=half td=10.0n cross=1 targ v(p7) val=low  td=10.0n fall=1
meas tran new_settle_2 trig v(a0) val=half td=10.0n cross=1 targ v(p0) val=high td=10.0n rise=1
meas tran en_rise_2    trig v(a0) val=half td=10.0n cross=1 targ v(rwlen_b0) val=half td=10.0n rise=1
meas tran glitch_2     max others_2 from=10.0n to=12.5n
if wl_low_2 lt 0 or old_fall_2 lt 0 or new_rise_2 lt 0 or move_2 lt 0
  let errors = errors + 1
end
if old_settle_2 lt 0 or new_settle_2 lt 0 or en_rise_2 lt 0
  let errors = errors + 1
end
let settle_2 = old_settle_2
if new_settle_2 gt settle_2
  let settle_2 = new_settle_2
end
if move_2 lt first_move
  let first_move = move_2
end
if old_fall_2 gt delay_max
  let delay_max = old_fall_2
end
if new_rise_2 gt delay_max
  let delay_max = new_rise_2
end
if settle_2 gt settle_max
  let settle_max = settle_2
end
if move_2 - wl_low_2 lt wl_margin
  let wl_margin = move_2 - wl_low_2
end
if en_rise_2 - settle_2 lt setup_margin
  let setup_margin = en_rise_2 - settle_2
end
if glitch_2 gt glitch_peak
  let glitch_peak = glitch_2
end

* address 0 to 1, rwl0 falling
let wl_low_3 = -1
let old_fall_3 = -1
let new_rise_3 = -1
let move_3 = -1
let old_settle_3 = -1
let new_settle_3 = -1
let glitch_3 = -1
let en_rise_3 = -1
let others_3 = v(p2) + v(p3) + v(p4) + v(p5) + v(p6) + v(p7)
let moved_3  = others_3 + vsup - v(p0) + v(p1)
meas tran wl_low_3     trig v(a0) val=half td=15.0n cross=1 targ v(rwl0_far) val=low td=15.0n fall=1
meas tran old_fall_3   trig v(a0) val=half td=15.0n cross=1 targ v(p0) val=half td=15.0n fall=1
meas tran new_rise_3   trig v(a0) val=half td=15.0n cross=1 targ v(p1) val=half td=15.0n rise=1
meas tran move_3       trig v(a0) val=half td=15.0n cross=1 targ moved_3 val=low td=15.0n rise=1
meas tran old_settle_3 trig v(a0) val=half td=15.0n cross=1 targ v(p0) val=low  td=15.0n fall=1
meas tran new_settle_3 trig v(a0) val=half td=15.0n cross=1 targ v(p1) val=high td=15.0n rise=1
meas tran en_rise_3    trig v(a0) val=half td=15.0n cross=1 targ v(wwlen_b0) val=half td=15.0n rise=1
meas tran glitch_3     max others_3 from=15.0n to=17.5n
if wl_low_3 lt 0 or old_fall_3 lt 0 or new_rise_3 lt 0 or move_3 lt 0
  let errors = errors + 1
end
if old_settle_3 lt 0 or new_settle_3 lt 0 or en_rise_3 lt 0
  let errors = errors + 1
end
let settle_3 = old_settle_3
if new_settle_3 gt settle_3
  let settle_3 = new_settle_3
end
if move_3 lt first_move
  let first_move = move_3
end
if old_fall_3 gt delay_max
  let delay_max = old_fall_3
end
if new_rise_3 gt delay_max
  let delay_max = new_rise_3
end
if settle_3 gt settle_max
  let settle_max = settle_3
end
if move_3 - wl_low_3 lt wl_margin
  let wl_margin = move_3 - wl_low_3
end
if en_rise_3 - settle_3 lt setup_margin
  let setup_margin = en_rise_3 - settle_3
end
if glitch_3 gt glitch_peak
  let glitch_peak = glitch_3
end

* address 1 to 2, wwl1 falling
let wl_low_4 = -1
let old_fall_4 = -1
let new_rise_4 = -1
let move_4 = -1
let old_settle_4 = -1
let new_settle_4 = -1
let glitch_4 = -1
let en_rise_4 = -1
let others_4 = v(p0) + v(p3) + v(p4) + v(p5) + v(p6) + v(p7)
let moved_4  = others_4 + vsup - v(p1) + v(p2)
meas tran wl_low_4     trig v(a0) val=half td=20.0n cross=1 targ v(wwl1_far) val=low td=20.0n fall=1
meas tran old_fall_4   trig v(a0) val=half td=20.0n cross=1 targ v(p1) val=half td=20.0n fall=1
meas tran new_rise_4   trig v(a0) val=half td=20.0n cross=1 targ v(p2) val=half td=20.0n rise=1
meas tran move_4       trig v(a0) val=half td=20.0n cross=1 targ moved_4 val=low td=20.0n rise=1
meas tran old_settle_4 trig v(a0) val=half td=20.0n cross=1 targ v(p1) val=low  td=20.0n fall=1
meas tran new_settle_4 trig v(a0) val=half td=20.0n cross=1 targ v(p2) val=high td=20.0n rise=1
meas tran en_rise_4    trig v(a0) val=half td=20.0n cross=1 targ v(rwlen_b0) val=half td=20.0n rise=1
meas tran glitch_4     max others_4 from=20.0n to=22.5n
if wl_low_4 lt 0 or old_fall_4 lt 0 or new_rise_4 lt 0 or move_4 lt 0
  let errors = errors + 1
end
if old_settle_4 lt 0 or new_settle_4 lt 0 or en_rise_4 lt 0
  let errors = errors + 1
end
let settle_4 = old_settle_4
if new_settle_4 gt settle_4
  let settle_4 = new_settle_4
end
if move_4 lt first_move
  let first_move = move_4
end
if old_fall_4 gt delay_max
  let delay_max = old_fall_4
end
if new_rise_4 gt delay_max
  let delay_max = new_rise_4
end
if settle_4 gt settle_max
  let settle_max = settle_4
end
if move_4 - wl_low_4 lt wl_margin
  let wl_margin = move_4 - wl_low_4
end
if en_rise_4 - settle_4 lt setup_margin
  let setup_margin = en_rise_4 - settle_4
end
if glitch_4 gt glitch_peak
  let glitch_peak = glitch_4
end

* address 2 to 4, rwl2 falling
let wl_low_5 = -1
let old_fall_5 = -1
let new_rise_5 = -1
let move_5 = -1
let old_settle_5 = -1
let new_settle_5 = -1
let glitch_5 = -1
let en_rise_5 = -1
let others_5 = v(p0) + v(p1) + v(p3) + v(p5) + v(p6) + v(p7)
let moved_5  = others_5 + vsup - v(p2) + v(p4)
meas tran wl_low_5     trig v(a1) val=half td=25.0n cross=1 targ v(rwl2_far) val=low td=25.0n fall=1
meas tran old_fall_5   trig v(a1) val=half td=25.0n cross=1 targ v(p2) val=half td=25.0n fall=1
meas tran new_rise_5   trig v(a1) val=half td=25.0n cross=1 targ v(p4) val=half td=25.0n rise=1
meas tran move_5       trig v(a1) val=half td=25.0n cross=1 targ moved_5 val=low td=25.0n rise=1
meas tran old_settle_5 trig v(a1) val=half td=25.0n cross=1 targ v(p2) val=low  td=25.0n fall=1
meas tran new_settle_5 trig v(a1) val=half td=25.0n cross=1 targ v(p4) val=high td=25.0n rise=1
meas tran en_rise_5    trig v(a1) val=half td=25.0n cross=1 targ v(wwlen_b0) val=half td=25.0n rise=1
meas tran glitch_5     max others_5 from=25.0n to=27.5n
if wl_low_5 lt 0 or old_fall_5 lt 0 or new_rise_5 lt 0 or move_5 lt 0
  let errors = errors + 1
end
if old_settle_5 lt 0 or new_settle_5 lt 0 or en_rise_5 lt 0
  let errors = errors + 1
end
let settle_5 = old_settle_5
if new_settle_5 gt settle_5
  let settle_5 = new_settle_5
end
if move_5 lt first_move
  let first_move = move_5
end
if old_fall_5 gt delay_max
  let delay_max = old_fall_5
end
if new_rise_5 gt delay_max
  let delay_max = new_rise_5
end
if settle_5 gt settle_max
  let settle_max = settle_5
end
if move_5 - wl_low_5 lt wl_margin
  let wl_margin = move_5 - wl_low_5
end
if en_rise_5 - settle_5 lt setup_margin
  let setup_margin = en_rise_5 - settle_5
end
if glitch_5 gt glitch_peak
  let glitch_peak = glitch_5
end

* address 4 to 5, wwl4 falling
let wl_low_6 = -1
let old_fall_6 = -1
let new_rise_6 = -1
let move_6 = -1
let old_settle_6 = -1
let new_settle_6 = -1
let glitch_6 = -1
let en_rise_6 = -1
let others_6 = v(p0) + v(p1) + v(p2) + v(p3) + v(p6) + v(p7)
let moved_6  = others_6 + vsup - v(p4) + v(p5)
meas tran wl_low_6     trig v(a0) val=half td=30.0n cross=1 targ v(wwl4_far) val=low td=30.0n fall=1
meas tran old_fall_6   trig v(a0) val=half td=30.0n cross=1 targ v(p4) val=half td=30.0n fall=1
meas tran new_rise_6   trig v(a0) val=half td=30.0n cross=1 targ v(p5) val=half td=30.0n rise=1
meas tran move_6       trig v(a0) val=half td=30.0n cross=1 targ moved_6 val=low td=30.0n rise=1
meas tran old_settle_6 trig v(a0) val=half td=30.0n cross=1 targ v(p4) val=low  td=30.0n fall=1
meas tran new_settle_6 trig v(a0) val=half td=30.0n cross=1 targ v(p5) val=high td=30.0n rise=1
meas tran en_rise_6    trig v(a0) val=half td=30.0n cross=1 targ v(rwlen_b0) val=half td=30.0n rise=1
meas tran glitch_6     max others_6 from=30.0n to=32.5n
if wl_low_6 lt 0 or old_fall_6 lt 0 or new_rise_6 lt 0 or move_6 lt 0
  let errors = errors + 1
end
if old_settle_6 lt 0 or new_settle_6 lt 0 or en_rise_6 lt 0
  let errors = errors + 1
end
let settle_6 = old_settle_6
if new_settle_6 gt settle_6
  let settle_6 = new_settle_6
end
if move_6 lt first_move
  let first_move = move_6
end
if old_fall_6 gt delay_max
  let delay_max = old_fall_6
end
if new_rise_6 gt delay_max
  let delay_max = new_rise_6
end
if settle_6 gt settle_max
  let settle_max = settle_6
end
if move_6 - wl_low_6 lt wl_margin
  let wl_margin = move_6 - wl_low_6
end
if en_rise_6 - settle_6 lt setup_margin
  let setup_margin = en_rise_6 - settle_6
end
if glitch_6 gt glitch_peak
  let glitch_peak = glitch_6
end

* address 5 to 2, rwl5 falling
let wl_low_7 = -1
let old_fall_7 = -1
let new_rise_7 = -1
let move_7 = -1
let old_settle_7 = -1
let new_settle_7 = -1
let glitch_7 = -1
let en_rise_7 = -1
let others_7 = v(p0) + v(p1) + v(p3) + v(p4) + v(p6) + v(p7)
let moved_7  = others_7 + vsup - v(p5) + v(p2)
meas tran wl_low_7     trig v(a0) val=half td=35.0n cross=1 targ v(rwl5_far) val=low td=35.0n fall=1
meas tran old_fall_7   trig v(a0) val=half td=35.0n cross=1 targ v(p5) val=half td=35.0n fall=1
meas tran new_rise_7   trig v(a0) val=half td=35.0n cross=1 targ v(p2) val=half td=35.0n rise=1
meas tran move_7       trig v(a0) val=half td=35.0n cross=1 targ moved_7 val=low td=35.0n rise=1
meas tran old_settle_7 trig v(a0) val=half td=35.0n cross=1 targ v(p5) val=low  td=35.0n fall=1
meas tran new_settle_7 trig v(a0) val=half td=35.0n cross=1 targ v(p2) val=high td=35.0n rise=1
meas tran en_rise_7    trig v(a0) val=half td=35.0n cross=1 targ v(wwlen_b0) val=half td=35.0n rise=1
meas tran glitch_7     max others_7 from=35.0n to=37.5n
if wl_low_7 lt 0 or old_fall_7 lt 0 or new_rise_7 lt 0 or move_7 lt 0
  let errors = errors + 1
end
if old_settle_7 lt 0 or new_settle_7 lt 0 or en_rise_7 lt 0
  let errors = errors + 1
end
let settle_7 = old_settle_7
if new_settle_7 gt settle_7
  let settle_7 = new_settle_7
end
if move_7 lt first_move
  let first_move = move_7
end
if old_fall_7 gt delay_max
  let delay_max = old_fall_7
end
if new_rise_7 gt delay_max
  let delay_max = new_rise_7
end
if settle_7 gt settle_max
  let settle_max = settle_7
end
if move_7 - wl_low_7 lt wl_margin
  let wl_margin = move_7 - wl_low_7
end
if en_rise_7 - settle_7 lt setup_margin
  let setup_margin = en_rise_7 - settle_7
end
if glitch_7 gt glitch_peak
  let glitch_peak = glitch_7
end

* pass checks
* The address moves with the enable's fall here, so its delay to a line
* includes the wait for the input latch to open. The lines are judged by
* settling before the next enable rises, and the delay has no limit of its own.
if wl_margin lt 0 or setup_margin lt 0
  let errors = errors + 1
end

echo "predec_input_rise = $&input_rise"
echo "predec_input_fall = $&input_fall"
echo "predec_first_move = $&first_move"
echo "predec_delay_max = $&delay_max"
echo "predec_settle_max = $&settle_max"
echo "predec_wl_margin = $&wl_margin"
echo "predec_setup_margin = $&setup_margin"
echo "predec_glitch_peak = $&glitch_peak"
echo "predec_errors = $&errors"
.endc

.end
