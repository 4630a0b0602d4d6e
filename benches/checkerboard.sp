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

* Interpolated output keeps the raw file to about 50 MB
.options interp

.control
set filetype=binary
tran 20p 713n
write checkerboard.raw
.endc
.end
