Nectile write margin over mismatch
* ==============================================================================
* write_margin.sp  Lowest wordline voltage that writes the cell
* ==============================================================================
* Tokens (@name) are filled in by nectile/model.py before the run. Each
* sample is one instance of the chosen cell with its own mismatch draw.

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Every cell starts at 1 and is written with 0 through a wordline that ramps
* slowly enough to be quasi-static. Read wordline and rbl stay low.
vdd   vdd   0  {vdd}
vwbl  wbl   0  0
vwblb wblb  0  {vdd}
vwwl  wwl   0  pwl(0 0 1n 0 @ramp_end {vdd})

.include @samples
.options klu

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 0.1n @ramp_end 0 0.2n
wrdata @data v(wwl) @saved
.endc
.end
