Nectile supply current, alternating reads and writes
* ==============================================================================
* power.sp  Average supply current at 200 MHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vdd feeds the macro and the controller's output buffers; the input drivers
* and the dout loads sit on vdrv and are not counted.
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Macro, controller, harness and sequence
* ------------------------------------------------------------------------------
* Row 63 is written with the checkerboard and its inverse in turn and read
* back after each write, so every bit of the word toggles every other cycle.
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice
.include build/benches/power_stimulus.spice

* KLU runs the macro netlist about twice as fast as the default solver
.options klu

.control
tran 10p 118n 0 50p
* Whole cycles 4 to 21, after the first write and read
meas tran i_avg avg i(vdd) from=23n to=113n
let idd_avg_ma = -i_avg*1e3
echo "idd_avg_ma = $&idd_avg_ma"
.endc
.end
