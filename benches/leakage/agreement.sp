Nectile standby current of the simulated row and column
* ==============================================================================
* agreement.sp  Macro netlist standby after a known write
* ==============================================================================
* Tokens (@name) are filled in by nectile/model.py before the run.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* vdd feeds the macro and the controller's output buffers, vdrv the input
* drivers and the dout loads. Both count, as do the pin sources.
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
vvss  vss  0 0

* ------------------------------------------------------------------------------
* Macro, controller, harness and sequence
* ------------------------------------------------------------------------------
.include controller_cosim.spice
.include @root/build/macro/nectile_macro.spice
.include @root/build/macro/nectile_harness.spice
.include agreement_stimulus.spice

.options klu
* At the default gmin every node carries about 10 pA at 1.98 V.
.options gmin=1e-15

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The write needs fine steps, which the source edges force. Standby then
* runs with a large maximum step, long enough for floating stack nodes.
.control
tran 20p @stop 0 @max_step
let supply = -(@power)
meas tran supply_late avg supply from=@from_late to=@end
meas tran supply_early avg supply from=@from_early to=@from_late
let standby_late_na = supply_late * 1e9
let standby_early_na = supply_early * 1e9
echo "standby_late_na = $&standby_late_na"
echo "standby_early_na = $&standby_early_na"
.endc
.end
