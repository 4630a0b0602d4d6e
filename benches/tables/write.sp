Nectile bitcell write
* ==============================================================================
* write.sp  Write time of one cell through loaded write bitlines
* ==============================================================================
* The token @cell is replaced by the variant's subcircuit name before the run.

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* cwire is the heavier extracted write bitline of the drawn tile (wbl 72.2 fF,
* wblb 70.3 fF). rwire is about 220 um of met1 at 0.9 ohm/um, the length of
* one column.
.param cwire = 72.2f
.param rwire = 200
.param tedge = 100p
.param tstart = 0.5n

* ------------------------------------------------------------------------------
* Write bitline, 8 RC segments
* ------------------------------------------------------------------------------
.subckt bitline near far
r1 near n1 {rwire/8}
c1 n1 0 {cwire/8}
r2 n1 n2 {rwire/8}
c2 n2 0 {cwire/8}
r3 n2 n3 {rwire/8}
c3 n3 0 {cwire/8}
r4 n3 n4 {rwire/8}
c4 n4 0 {cwire/8}
r5 n4 n5 {rwire/8}
c5 n5 0 {cwire/8}
r6 n5 n6 {rwire/8}
c6 n6 0 {cwire/8}
r7 n6 n7 {rwire/8}
c7 n7 0 {cwire/8}
r8 n7 far {rwire/8}
c8 far 0 {cwire/8}
.ends

* ------------------------------------------------------------------------------
* Write driver, one inverter a line
* ------------------------------------------------------------------------------
.subckt driver in out vdd vss
xpull_up   out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_down out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vcell   vdd     0   {vdd}
vbuf    vbuf    0   {vdd}
vdrive  vdrv    0   {vdd}
voff    off     0   0
vword   word_in 0   pulse(0 {vdd} {tstart} {tedge} {tedge} 10n 20n)
vdata   data_in 0   pulse(0 {vdd} {tstart} {tedge} {tedge} 10n 20n)

xword   word_in 0 0 vbuf vbuf wwl    sky130_fd_sc_hd__buf_2
xdata   data_in 0 0 vbuf vbuf data_b sky130_fd_sc_hd__buf_2
xdata0  off     0 0 vbuf vbuf data_t sky130_fd_sc_hd__buf_2

xdrive_t data_t bl_near  vdrv 0 driver
xdrive_b data_b blb_near vdrv 0 driver
xline_t  bl_near  wbl  bitline
xline_b  blb_near wblb bitline

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
* The cell holds 0 and wblb is pulled low, so q rises.
vrbl    rbl     0   0
xcell   wwl off wbl wblb rbl vdd 0 @cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.save v(wwl) v(wbl) v(wblb) v(vdd) v(xcell.q) v(xcell.qb)

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
tran 2p 5n
let last = length(time) - 1
let supply = v(vdd)[0]
let half = 0.5 * supply
let high = 0.9 * supply

meas tran t_write trig v(wwl) val=$&half rise=1 targ v(xcell.q) val=$&high rise=1
let t_write_ns = t_write * 1e9
meas tran q_start_v find v(xcell.q) at=0.45n
let qb_end_v = v(xcell.qb)[last]

echo "t_write_ns = $&t_write_ns"
echo "q_start_v = $&q_start_v"
echo "qb_end_v = $&qb_end_v"
.endc
.end
