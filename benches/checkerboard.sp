Nectile checkerboard write and read-back
* ==============================================================================
* checkerboard.sp  Checkerboard and inverse written and read back
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
vvss  vss  0 0
vpat  pat  0 {pattern}

* ------------------------------------------------------------------------------
* Macro, controller and harness
* ------------------------------------------------------------------------------
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice

* Sources, preload and saved nodes of the sequence
.include build/benches/checkerboard_stimulus.spice

* The bench judges logic levels against half and a tenth of supply, so it
* runs at a relative tolerance of 3e-3 with device bypass. The timing benches
* keep the default. KLU, relative tolerance and bypass cut the run from about
* 68 to 19 minutes at tt (40 ns runs of this deck). Interpolated output
* (option interp) is not used, because ngspice 45 stops writing it once it has
* as many points as the run took steps, halfway through this run.
.options klu reltol=3e-3 bypass=1

.control
set filetype=binary
tran 20p 713n 0 200p
write checkerboard.raw
.endc
.end
