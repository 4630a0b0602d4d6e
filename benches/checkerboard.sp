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
* runs at a relative tolerance of 3e-3, a node tolerance of 0.1 mV, a charge
* tolerance of 1 pC and device bypass. The timing benches keep the default.
* The controller's XSPICE bridges make ngspice cut trtol from 7 to 1 for the
* whole circuit, and xtrtol puts back the default, because the digital side
* has no truncation error of its own. Together with a 500 ps longest step
* these cut the run at tt from over 1700 s to 956 s
* (runs/checkerboard_solver.txt). Steps that long leave too few points on a
* falling edge to time it, so the falling_edges bench times those edges.
* Interpolated output (option interp) is not used, because ngspice 45 stops
* writing it once it has as many points as the run took steps.
.options klu reltol=3e-3 bypass=1 vntol=1e-4 abstol=1e-9 chgtol=1e-12

.control
set filetype=binary
set xtrtol=7
tran 20p 713n 0 500p
write checkerboard.raw
.endc
.end
