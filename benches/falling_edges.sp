Nectile falling-edge order
* ==============================================================================
* falling_edges.sp  Order of events after the clock fall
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
* Rows 63 and 0 alternate through writes, reads and idle cycles, so that every
* kind of cycle ends before every other kind once.
.include build/macro/nectile_ctrl.spice
.include build/macro/nectile_macro.spice
.include build/macro/nectile_harness.spice
.include build/benches/falling_edges_stimulus.spice

* The intervals are a few hundred ps, so the step is held to 20 ps and the
* tolerances stay as in the other timing benches.
.options klu

.control
set filetype=binary
tran 5p 78n 0 20p
write falling_edges.raw
.endc
.end
