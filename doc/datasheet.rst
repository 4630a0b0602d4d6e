=====================================
Nectile 2-kbit 8T SRAM macro, SKY130
=====================================

1. Description
==============

Nectile is a synchronous SRAM macro of 64 words by 32 bits for the flow
tables of a switch chip, in the SKY130 process. It runs at 200 MHz from 1.62
to 1.98 V over 0 to 85 C. Every access is a whole word, so there is no column
multiplexer. An access takes place while the clock is high, and the bitlines
and decoder recover while it is low.

The bitcell is an 8T cell with a two-device read stack of minimum width that
discharges a single-ended read bitline (rbl). The read stack and the storage
NMOS (pull-downs and write access) are each nfet_01v8_lvt or nfet_01v8 in one
shared footprint, which gives four variants. The pull-ups are pfet_01v8 of
0.3 um length in every variant. The build characterises the four variants in
ngspice, and the selection tool fills the array with the least-leaky variant
that its guard bands predict to meet every row. The chosen variant is
cell8t_rlvt_sstd, with an lvt read stack and standard storage devices
(``runs/selection.txt``).

In standby the read bitlines are parked at ground and the write bitlines are
held high. No read stack then has a voltage across it, so only the storage
devices and the pull-ups of a cell leak, and the read stack can stay lvt for
speed.

The controller latches each access while the clock is low and hands the
array a read and a write qualifier. Transistor clock gates at the edge of the
array AND each qualifier with the clock pin and drive the domino row drivers,
the sense latches, the write drivers and the precharge turn-off, so the clock
reaches a wordline through no logic of the controller.

No block of the macro is a feedback amplifier or a self-biased circuit, so no
stability or start-up figure applies.

Every figure below comes from ngspice with the kit's combined model set
(libs.tech/combined) and names the file in ``runs/`` that holds its run.
Each figure also names its source:

- extracted tile: the macro netlist, which simulates the critical row 63 and
  the critical column 31 as real cells and every other cell as its load,
  with the drawn 4 by 4 tile extracted in place of rows 60 to 63, columns 28
  to 31, and the tile's extracted wire capacitance a cell on every other
  line.
- schematic: a bench of one cell or one block from its schematic, with the
  extracted line loads where the bench has lines.
- model: the leakage model, which simulates cells and periphery blocks at
  the same corner and adds them up.
- RTL: the controller's SystemVerilog simulated in Icarus.
- routed logic: the controller after the kit's stock OpenROAD flow, timed at
  the kit's slow and fast Liberty corners with its extracted wires.

2. Block diagram
================

The macro is built from the blocks below. Every block is one xschem
schematic, apart from the controller, which is synthesisable SystemVerilog
co-simulated with the transistors.

::

    clk en we addr[5:0] din[31:0]
     |                    |
    +v--------------------v--+
    | nectile_ctrl           |-- addr_l[5:0] ---> predec3to8 x2 --> pa[7:0] pb[7:0]
    | latches open while clk |                     ^ rwlen_g3, wwlen_g3     |
    | is low; pre_n and park |                     |                        v
    | follow en              |-- read_q, write_q -> clkgate -> rwlen_g[3:0] --> rowdrv x64
    |                        |-- pre_n ----------> (clk from -> wwlen_g[3:0] --> clocked domino
    |                        |                      the pin)                     | rwl[63:0]
    |                        |                     | le, wen, pre_n              | wwl[63:0]
    |                        |-- park -----------> coltiming --> pre_dly, park_dly, wen_dly
    |                        |-- din_l[31:0] ----> wrdrv x32 (wen) --> wbl, wblb
    |                        |-- park -----------> precharge x32 (pre_n) --> rbl[31:0]
    +------------------------+                     sense x32 (le) --> dout[31:0]
                                   cell array 64 x 32 on wwl, rwl, wbl, wblb, rbl

The blocks are listed in the following table.

============== ==============================================================
Block          Function
============== ==============================================================
cell8t_*       8T bitcell in four variants. A stored 1 discharges rbl.
               Pull-downs are twice the read stack's width.
predec3to8     Static 3-to-8 predecoder behind a transparent latch on each
               address bit. The latch holds through an access and opens a
               delay after the last row group's enables (rwlen_g3, wwlen_g3)
               fall, so the predecoded lines move only after the wordlines
               have fallen. After idle cycles it is open, and the address
               passes straight through. Each output driver (hvt PMOS of
               8 um) drives 8 rows and the line's wire.
rowdrv         One row: two clocked domino NAND2 gates with keepers, one for
               each wordline, each footed by the enable of the row's quarter.
               The read gate has a 2 um stack and a driver PMOS of 16 um at
               0.25 um length, which keeps its standby leakage low.
clkgate        Clock gates at the array edge. A transistor NAND of clk and
               read_q roots the read enables, and four branch NORs with hvt
               PMOS (rwlen_g0 to rwlen_g3) each drive the 16 domino feet of
               a quarter of the rows. A branch rises once a copy of the root
               delayed by two inverters arrives, so that a new address has
               settled at the feet, and falls with the root. write_q roots
               the write enables (wwlen_g0 to wwlen_g3) in the same way. le
               is the undelayed read root through three inverters and opens
               shortly before the far read wordline rises. wen is the write
               root through one inverter.
               The columns' pre_n is the controller's pre_n ORed with the
               read root, so precharge turns off one gate after the read
               root, ahead of the wordline.
coltiming      Delayed precharge turn-on, park turn-on and write-driver
               release, shared by the 32 columns. The precharge delay starts
               from le, so after idle cycles and writes it has run out and
               the precharge turns on with pre_n.
precharge      Precharge of one read bitline by an hvt PMOS of 3/0.15 um, and
               the NMOS that parks it at ground. A 1.5 um hvt dummy device on
               rbl, whose gate moves opposite to the precharge gate, takes
               back the precharge device's channel charge at turn-off. Only
               the turn-on edges are delayed.
wrdrv          Cross-coupled write driver with its own data latch, which
               holds the word until the delayed wen falls.
sense          Ratioed skewed inverter whose trip is set by a pull-up gated
               by le (trip near 78% of supply at ss, 0 C), a latch
               transparent while le is high, and the output driver.
nectile_ctrl   Input latches, read and write qualifiers, precharge and park.
               The qualifier and din latches take their pins ANDed with en,
               so read_q, write_q and din_l read 0 in idle cycles. The
               address latch takes the pins alone, and addr_l is its output
               ANDed with en or the latched en.
============== ==============================================================

Kit buffers carry the controller's outputs to the array: a buf_2 on each bit
of addr_l and din_l and on read_q, write_q and pre_n, and a buf_8 on park,
which drives the park inputs of the 32 columns. The clock gates take clk from
the pin without a buffer and drive the enable branches and the column buses
of le, wen and pre_n themselves.

3. Ports
========

The ports are listed in the following table.

======== ========= ===== =====================================================
Port     Direction Width Function
======== ========= ===== =====================================================
clk      input     1     Clock. The rising edge starts an access.
en       input     1     Access enable, latched at the rising edge. While en
                         is low, we, addr and din are not taken.
we       input     1     Write when high, read when low, latched at the
                         rising edge.
addr     input     6     Word address, latched at the rising edge.
din      input     32    Write data, latched at the rising edge.
dout     output    32    Read data, held through write and idle cycles until
                         the next read.
vdd      supply    1     1.62 to 1.98 V.
vss      supply    1     Ground.
======== ========= ===== =====================================================

4. Timing
=========

Every input latch of the controller is transparent while clk is low and
closes at its rising edge. The en latch takes the en pin, the qualifier
latches take en ANDed with we or its inverse, and the din latches take din
ANDed with en. The address latch takes addr alone, and its output reaches
the predecoders ANDed with en or the latched en. In an idle cycle addr_l,
din_l, read_q and write_q therefore read 0, and activity on addr, we and din
moves neither the predecoders nor the write drivers' latches. The sense
latches are transparent while le is high and close at the falling edge of
clk. The timing parameters are listed in the following table. Setup and hold
are the input timing that every macro bench applies, so they are what has
been simulated, not the least values that work. The benches change every
input 0.3 ns after a rising edge, through a kit buf_2 from a source with
100 ps edges.

============================== ====== ====== ==== =====================================
Parameter                      Min    Max    Unit Condition and run
============================== ====== ====== ==== =====================================
Cycle time                     5.0    5.0    ns   200 MHz only, 50% duty
Setup, addr, we and din        4.7           ns   every macro bench
Hold, en, addr, we and din     0.3           ns   every macro bench
Setup, en after an idle cycle  2.0           ns   parked rbl at 95% of supply
                                                  0.135 ns before the edge at ss,
                                                  0 C (``runs/precharge_corners.txt``)
Access time, clk to dout              2.5    ns   1.6842 ns at ss, 1.62 V, 0 C
                                                  (``runs/ci_figures.md``)
Output hold, clk to dout       0.5           ns   0.70288 ns at ff, 1.98 V, 85 C
                                                  (``runs/ci_figures.md``)
============================== ====== ====== ==== =====================================

Access time is measured from clk at half supply at the macro pin to dout
within 10% of supply, on the far cell (row 63, column 31). The worst of three
reads counts: a read of 1 and a read of 0, each after idle cycles, and a read
of 1 after a read of 1. Output hold is measured to the first change of dout
by 10% of supply. dout is valid from the access time after one rising edge to
the output hold time after the next.

After idle cycles every rbl is parked at ground, and it must be precharged
within the setup time of en. pre_n and park take en from the pin and fall
within their bounds after it (section 5.2). The precharge turn-on delay starts
from le, which stays low through idle cycles and writes, so the precharge
turns on with pre_n. In the precharge block bench, with pre_n at half supply
0.87 ns after en, the far end of a parked rbl reaches 95% of supply 0.135 ns
before the edge at ss, 0 C and 0.225 ns before it at 85 C. The dummy device
keeps rbl within 20 mV of supply as the precharge turns off, at most 10.0 mV
above it at ff, 1.98 V, 85 C (``runs/precharge_corners.txt``).

In a read the columns' pre_n rises one gate after the read root, at the same
stage as the enable branches, so the precharge is off before the far read
wordline rises. The rows precharge_off_slow (ss), precharge_off_fast (ff) and
read_slice_precharge_off (every corner) hold pre_n at half supply ahead of
the far rwl at half supply.

Because addr_l stays at 0 until en rises, the setup time of en after an idle
cycle also covers the address on its way through the predecoders. After idle
cycles addr_l follows en through the controller's address gate, within
0.85 ns of en (ten_max, ``flow/constraint.sdc``), and the predecoders' input
latches are open, so the address passes them without waiting. In a read after
idle cycles with en raised 2.0 ns before the edge, the last predecoded line
settles 0.43994 ns before the read enable reaches the domino feet at ss
(idle_pins_setup, ``runs/ci_figures.md``). The enables wait for a copy of the
clock gate's root delayed by two inverters before they rise, so that the
address of an access that follows another, which leaves the controller's
latch only at the clock fall, has also settled
(``runs/read_path_design.txt``). If en rises in the high phase of an
idle cycle, addr_l passes the address latched at that edge to the
predecoders, and no wordline uses it.

dout can move during a read even when the new word equals the held one. The
sense latch opens with le, shortly before the far read wordline rises, and passes
the precharged bitline as a 0 until the cell has pulled it below the trip
point. The read_access bench measures this dip at ss on every column that
holds a 1 and gives the deepest with its column (dout_dip_v, dout_dip_column),
and the rbl_margin bench gives it at ff. In the CI run, with every controller
output at its flow bound, the deepest dip at ss was on dout29, to 0.560 V
for 137 ps below half supply at 0 C and to 0.652 V for 127 ps at 85 C, while
dout31 stayed above 90% of supply. At ff dout30 fell only to 1.85 V. These
figures come from the read_access and rbl_margin logs of that run
(``runs/ci_time.txt``). A receiver must therefore sample
dout only between the access time and the output hold time.

clk and en must be low from power-up. With clk low the clock gates hold every
enable, le and wen low whatever the controller's outputs, and with en low the
qualifier latches take 0 and every rbl stays parked, so no cell is disturbed
while the supply settles. Every controller output is known at the end of the
first low phase even while we, addr and din are still unknown. The power-up
test in Icarus starts clk and en low with the other inputs unknown, and finds
no unknown output at the end of that phase or through the three idle cycles
after it (ctrl_reset, ``runs/ctrl_reset.txt``). The array content and dout
are undefined after power-up, and dout takes a defined value at the first
read. There is no reset input.

The read of a 1 at ss, 1.62 V, 0 C is shown below.

.. figure:: plots/read_ss.png

   Far cell read after idle cycles at ss, 1.62 V, 0 C, with the extracted
   tile and every controller output at its flow bound, read access
   1.684 ns as in the CI run. Written by ``doc/plots/plot_datasheet.py``
   (``make plots``) from the run of d695545 recorded in
   ``runs/plots_read_access_ss.txt``.

5. Controller
=============

5.1 Function
------------

The controller nectile_ctrl is synthesisable SystemVerilog. Every macro bench
co-simulates it with the transistors, and the kit's stock OpenROAD flow
synthesises, places and routes it on its own (``flow/run_flow.sh``). Its
outputs in each phase of the clock are listed in the following table.

============= ====================================== ============================
Output        clk low                                clk high
============= ====================================== ============================
addr_l        addr while en is high, 0 while en is   held from the rising edge
              low                                    in an access, 0 in an idle
                                                     cycle until en rises
din_l         din while en is high, 0 while en is    held from the rising edge
              low
read_q        high while en is high and we is low    held from the rising edge
write_q       high while en and we are high          held from the rising edge
pre_n         low (precharge on) while en is high    low in a write
park          high while en is low                   high in an idle cycle until
                                                     en rises
============= ====================================== ============================

read_q and write_q are levels, and the clock gates at the array edge
(section 2) AND each with the clk pin. They must therefore settle before the
rising edge and hold until after the falling one. The clock reaches the
wordline enables and wen through the NAND and one inverter of the clock gate,
and le through the NAND and three inverters, with no gate of the controller
on the way. A read enable never rises in a write cycle, nor a write enable in
a read. In the low phase pre_n and park take en from the pin rather than from
the en latch, so the precharge of a parked rbl starts, and park releases it,
one gate after en rises. park returns high when the latched en falls after
the access. The address is gated after its latch, by en or the latched en, so
after idle cycles addr_l follows en through one gate rather than through the
latch. In the high phase of a read the controller's pre_n also rises, within
its bound, while the clock gate turns the columns' pre_n off with the read
root.

In the routed controller one clkbuf_16 drives the 41 latch gates, and the
high-phase gate of pre_n stays on the clk pin ahead of it. The flow also
places a buffer of its own in front of the 32 gates that AND din with en
(``flow/pre_resize.tcl``), so that the few loads of en that start precharge,
release park and open the address gate stay on en's port buffer.

5.2 Output timing
-----------------

The controller's constraints hold every output to a latest change (tco_max)
after the clock edge that moves it, or after en arriving at its 2.0 ns setup
time, whichever is later. They hold every output to an earliest change
(tco_min) after either clock edge. addr_l has a bound of its own from en,
ten_max 0.85 ns (ten_min 0.10 ns), because after idle cycles it follows en
through the address gate alone. The inputs are set up 2.0 ns before the
rising edge and held 0.3 ns after it, each driven by a kit buf_2, and the
timer applies a derate of 5% (0.95 early, 1.05 late). The bounds are listed
in the following table (``flow/constraint.sdc``).

============= ============== ============== ============== ============== ===============
Output        Latest, rise   Latest, fall   Earliest, rise Earliest, fall Load
============= ============== ============== ============== ============== ===============
addr_l        1.98 ns        1.90 ns        0.10 ns        0.10 ns        2.5 fF each bit
read_q        1.45 ns        1.17 ns        0.41 ns        0.33 ns        2.5 fF
write_q       1.47 ns        1.17 ns        0.41 ns        0.33 ns        2.5 fF
pre_n         0.66 ns        0.53 ns        0.14 ns        0.10 ns        2.5 fF
park          1.76 ns        0.47 ns        0.41 ns        0.10 ns        4.5 fF
din_l         1.66 ns        1.48 ns        0.41 ns        0.33 ns        2.5 fF each bit
============= ============== ============== ============== ============== ===============

With en at its setup time, read_q and write_q settle at least 0.55 ns before
the rising edge, and their earliest bounds keep them steady past the clock
fall, which the clock gates see at the clk pin itself. The rise of pre_n is
the clk pin through one gate, and its fall is one gate after en, so after idle
cycles the precharge has at least 1.47 ns of en's setup time. The fall of
park releases rbl one gate after en, and its rise follows the latched en
after the access.

The timer cannot tell a latch opening at the clock fall from a path that
borrows through the latch, so the constraints hold an opening only to tco_max
plus the late part of en's setup window (0.5 ns). The flow therefore times
the routed controller a second time with every input settled at the rising
edge, and holds every path launched at the clock fall to tco_max alone
(``flow/report_corners.tcl``). The co-simulation gives each output its
bounds (section 5.3).

The flow repairs setup at the kit's slow Liberty (ss, 100 C, 1.60 V) and
hold at its fast Liberty (ff, -40 C, 1.95 V), and then times each corner
alone on the routed database with its extracted parasitics. The worst slack
of each output over its latest, earliest and opening checks is listed in the
following table (``runs/ctrl_flow.txt``, with every check and edge in
``runs/ctrl_output_slack.txt``).

============= ============= =============
Output        Slow Liberty  Fast Liberty
============= ============= =============
addr_l        0.027 ns      0.3005 ns
din_l         0.0371 ns     0.0057 ns
park          0.0354 ns     0.0588 ns
pre_n         0.0297 ns     0.0112 ns
read_q        0.0403 ns     0.0216 ns
write_q       0.0428 ns     0.024 ns
============= ============= =============

The least margins are the opening of addr_l at the slow Liberty (0.027 ns)
and the earliest fall of din_l at the fast Liberty (0.0057 ns). The worst
setup slack over the whole design is 0.0 ns at both corners, and the worst
hold slack 0.1301 ns at the slow and 0.0053 ns at the fast Liberty. Detailed
routing left no routing violation and no antenna violation. The run took
120 s of wall time and 124.57 s of user CPU with two cores (FLOW_CORES=2).

5.3 Delays in the macro benches
-------------------------------

The co-simulated RTL has no delay of its own. In every macro bench each
controller output passes a delay, then a bridge with 50 ps edges and the kit
buffer that drives it. Each edge is delayed by the output's latest bound at
tt, ss, sf and fs and by its earliest bound at ff, and never by less than
tlogic, one gate of the kit's standard cells at the corner (section 6). The
co-simulation wrapper (``rtl/nectile_ctrl_cosim.sv``) gives the address latch
and its gate as separate outputs, because each has its own bound. The latch
bits take the bounds of addr_l, the gate rises by ten_max and ten_min after en
and falls by the fall bounds of addr_l, and the emitted controller netlist
ANDs the two after their delays (``nectile/emit.py``). The delays at tt, ss,
sf and fs and at ff are listed in the following table.

=================== ========== ========== ========== ==========
Output              Rise       Fall       Rise at ff Fall at ff
=================== ========== ========== ========== ==========
addr_l, latch       1.98 ns    1.90 ns    0.10 ns    0.10 ns
addr_l, gate        0.85 ns    1.90 ns    0.10 ns    0.10 ns
read_q              1.45 ns    1.17 ns    0.41 ns    0.33 ns
write_q             1.47 ns    1.17 ns    0.41 ns    0.33 ns
pre_n               0.66 ns    0.53 ns    0.14 ns    0.10 ns
park                1.76 ns    0.47 ns    0.41 ns    0.10 ns
din_l               1.66 ns    1.48 ns    0.41 ns    0.33 ns
=================== ========== ========== ========== ==========

After idle cycles the address reaches the predecoders only once en rises. An
earlier controller took it through en's buffer tree, a gate and a latch, and
with the bounds the predecoder's former input delay stage took the read after
idle past the 2.0 ns setup of en at ss (idle_pins_setup -0.445 ns,
``runs/idle_pins.txt``). The predecoder's input latch, open after idle
cycles, and the address gate after the controller's latch take those delays
off the address path.

The figures of the first release at ss with one gate's delay and with the
bounds are listed in the following table. The tlogic column comes from the CI
run of c518c47, made before the predecoder's input latch
(``runs/ci_figures.md`` as committed in e05b657), and the column of the bounds
from the CI run of 872f1bc (``runs/ci_figures.md``).

======================== ============== ==============
Figure at ss             tlogic         Bounds
======================== ============== ==============
idle_pins_setup          0.5881 ns      0.46199 ns
Read access, 0 C         2.133 ns       2.4539 ns
Read access, 85 C        2.0747 ns      2.4061 ns
Write time               0.53019 ns     0.54207 ns
Checkerboard, pattern 0  0 errors       0 errors
======================== ============== ==============

6. Operating conditions
=======================

The macro is specified and simulated over the conditions in the following
table.

===================== ======================= ================================
Condition             Value                   Note
===================== ======================= ================================
Supply vdd            1.62 to 1.98 V
Temperature           0 to 85 C
Clock frequency       200 MHz                 no other frequency is specified
Input edges           100 ps                  through a kit buf_2
dout load             inv_1 input and 10 fF   each bit
Process corners       tt, ss, ff, sf, fs      see the next table
===================== ======================= ================================

The corners at which the rows are judged are listed in the following table.
tlogic is the delay of one gate of the kit's standard cells at the corner,
the least delay that the macro benches give a controller output
(section 5.3).

====== ======= ====== ===== =========== ======
Corner Process Supply Temp  Wires       tlogic
====== ======= ====== ===== =========== ======
tt     tt      1.80 V 27 C  typical     100 ps
ss     ss      1.62 V 0 C   high R, C   200 ps
ff     ff      1.98 V 85 C  low R, C    60 ps
sf     sf      1.62 V 0 C   typical     150 ps
fs     fs      1.62 V 85 C  typical     150 ps
====== ======= ====== ===== =========== ======

7. Results
==========

The figures of this section come from one whole CI run on a fresh clone of
commit 1cac36d, the current design. It took 2395 s on 8 cores, 2315 s of it
in signoff, and each checkerboard run took 545 to 692 s there
(``runs/ci_time.txt``). The figure table that signoff wrote in that run is
copied in ``runs/ci_figures.md``, and figures that only the run's own logs
hold are cited as ``runs/ci_time.txt``. That run co-simulated the controller
with every output at its flow bound (section 5.3) and took the kit cells from
their extracted layouts.

That run ended in SIGNOFF FAIL. Of the 43 items of its spec check 42 passed,
and the one that failed was supply_current, 3.0854 mA at tt against 2 mA. The
rebuilt sense's ratioed first stage draws 338 uA a column while le is open on
a bitline that stays high (``runs/sense_static_current.txt``), against 39 uA
in the first release, and the row now stands in ``signoff/pending`` with that
cause. The tile's own sign-off ended in SIGNOFF PASS, and every planted fault
was caught, 3 of 3 in the macro's configuration and 1 of 1 in the tile's
(section 7.5). A second whole CI run, of 46d822b with that pending entry and
no change to the design, ended in SIGNOFF OPEN with the same 42 of 43 items
and exit status 0, in 2326 s (``runs/ci_time_46d822b.txt``). The check lines
and verdicts of these runs are in ``runs/ci_verdicts.txt``.

7.1 Rows of the specification
-----------------------------

The rows of the specification, as locked in ``signoff/nectile.limits.toml``,
are listed in the following table with their figures.

====================== ======================= =========== ==================== ============== ======================
Row                    Condition               Limit       Figure               Source         Run
====================== ======================= =========== ==================== ============== ======================
function_typical       tt, patterns 0 and 1    0 errors    0 errors             extracted tile ``runs/ci_figures.md``
function_typical_bits  tt, patterns 0 and 1    >= 95 bits  95 bits              extracted tile ``runs/ci_figures.md``
function               every corner, patterns  0 errors    0 errors at every    extracted tile ``runs/ci_figures.md``
                       0 and 1                             corner
function_bits          every corner, patterns  >= 95 bits  95 bits at every     extracted tile ``runs/ci_figures.md``
                       0 and 1                             corner
read_access            ss, 0 C and 85 C        <= 2.5 ns   1.6842 ns at 0 C,    extracted tile ``runs/ci_figures.md``
                                                           1.6642 ns at 85 C
read_access_stretch    ss, 0 C and 85 C        <= 2.0 ns   1.6842 ns at 0 C,    extracted tile ``runs/ci_figures.md``
                                                           met (stretch)
write_time             ss                      <= 1.5 ns   0.52784 ns           extracted tile ``runs/ci_figures.md``
rbl_margin             ff                      >= 300 mV   416.54 mV (trip      extracted tile ``runs/ci_figures.md``
                                                           1.576 V, rbl 1.993 V
                                                           at latch close)
hold_snm               every corner at 1.62 V, >= 200 mV   469.57 mV at sf, the schematic      ``runs/ci_figures.md``
                       mean - 3 sigma of 30                worst corner
leakage_saving         ff                      >= 50%      82.72% (all          model          ``runs/ci_figures.md``
                                                           patterns alike)
leakage_saving_stretch ff                      >= 65%      82.72%, met          model          ``runs/ci_figures.md``
supply_current         tt, reads and writes    <= 2 mA     3.0854 mA, not met   extracted tile ``runs/ci_figures.md``
                       alternating                         (pending)
model_agreement        ff                      <= 15%      2.5%                 model against  ``runs/ci_figures.md``
                                                                                extracted tile
ctrl_bench             Icarus, RTL testbench   0 failures  0 failures           RTL            ``runs/ci_figures.md``
ctrl_bench_checks      Icarus, RTL testbench   >= 100      960 checks of every  RTL            ``runs/ci_figures.md``
                                                           output
ctrl_reset             Icarus, power-up test   0 unknown   0 unknown outputs    RTL            ``runs/ci_figures.md``
ctrl_setup_slow        slow Liberty, 5% derate >= 0 ns     0 ns                 routed logic   ``runs/ci_figures.md``
ctrl_hold_slow         slow Liberty, 5% derate >= 0 ns     0.1301 ns            routed logic   ``runs/ci_figures.md``
ctrl_setup_fast        fast Liberty, 5% derate >= 0 ns     0 ns                 routed logic   ``runs/ci_figures.md``
ctrl_hold_fast         fast Liberty, 5% derate >= 0 ns     0.0053 ns            routed logic   ``runs/ci_figures.md``
ctrl_route_drc         routed controller       0           0 violations         routed logic   ``runs/ci_figures.md``
ctrl_route_antenna     routed controller       0           0 violations         routed logic   ``runs/ci_figures.md``
====================== ======================= =========== ==================== ============== ======================

The trip point and the rbl voltage at latch close given with rbl_margin come
from the rbl_margin log of the CI run (``runs/ci_time.txt``).

The checkerboard compares 95 bits in each run: column 31 of every row and the
rest of row 63. Pattern 0 writes the checkerboard over its preloaded inverse
and reads it back, and pattern 1 does the reverse, so every real cell flips.
Every cycle also checks that only the addressed wordline rises and that dout
moves only in a read.

The controller testbench runs 160 cycles against a cycle model of the
controller: 20 directed cycles, then random traffic from a fixed seed with a
quarter of the cycles idle, and two idle cycles at the end. en and we move at
the hold time after one edge or at the setup time before the next, and in
idle cycles addr, we and din toggle through the low phase. Every output is
compared at six points of every cycle, one before the hold limit and one
after the setup limit among them, and the checks figure is the count of the
output compared least often.

The hold margin at each corner is listed in the following table, as mean
minus 3 sigma of 30 fixed-seed samples of the weakest variant at 1.62 V, from
the hold_snm logs of the CI run (``runs/ci_time.txt``).

====== ======================== ========== ==========
Corner Hold SNM, mean - 3 sigma Mean       Sigma
====== ======================== ========== ==========
tt     548.0 mV                 571.0 mV   7.7 mV
ss     582.7 mV                 603.0 mV   6.8 mV
ff     502.1 mV                 524.9 mV   7.6 mV
sf     469.6 mV                 492.6 mV   7.7 mV
fs     603.6 mV                 624.0 mV   6.8 mV
====== ======================== ========== ==========

.. figure:: plots/hold_butterfly.png

   Hold butterflies of the four variants at sf, 1.62 V, 0 C with nominal
   devices (SNM 503 mV with lvt storage devices, 557 mV with standard ones).
   Variants with the same storage devices overlap. Written by
   ``doc/plots/plot_datasheet.py`` (``make plots``) from the run recorded in
   ``runs/plots_hold_snm_sf.txt``.

7.2 Rows of the project
-----------------------

The rows that the project adds in ``signoff/nectile.toml`` are listed in the
following table. The mismatch rows
run 30 fixed-seed samples of one cell or one block with the extracted line
loads, and are judged on mean plus 3 sigma. The idle_pins bench co-simulates
the controller with both predecoders and one write driver from their
schematics. It toggles addr, we and din through idle cycles and counts the
predecoded lines and write-driver latch nodes that move, then reads after
idle with en raised at its 2.0 ns setup time. The read slice runs one enable
branch of 16 row drivers, the far end of a read wordline, the far cell on
the extracted rbl, precharge, sense and dout load, with every controller
output at its bound.

======================== ==================== ========== ======================== ============== ======================
Row                      Condition            Limit      Figure                   Source         Run
======================== ==================== ========== ======================== ============== ======================
read_access_budget       ss, 0 C and 85 C     <= 1.8 ns  1.6842 ns at 0 C,        extracted tile ``runs/ci_figures.md``
                                                         1.6642 ns at 85 C
read_slice_mismatch      ss, 0 C and 85 C,    <= 2.0 ns  1.7187 ns at 0 C         schematic      ``runs/ci_figures.md``
                         30 samples
read_slice_precharge_off every corner         >= 0 ps    306.13 ps at ff          schematic      ``runs/ci_figures.md``
precharge_after_idle     ss, 0 C and 85 C     <= 0 ns    -0.36026 ns at 0 C       extracted tile ``runs/ci_figures.md``
precharge_after_read     ss, 0 C and 85 C     >= 95%     95.973% at 0 C           extracted tile ``runs/ci_figures.md``
rbl_start_slow           ss, 0 C and 85 C     <= 20 mV   7.842 mV at 85 C         extracted tile ``runs/ci_figures.md``
rbl_start_fast           ff                   <= 20 mV   10.251 mV                extracted tile ``runs/ci_figures.md``
precharge_off_slow       ss, 0 C and 85 C     >= 0 ps    542.27 ps at 85 C        extracted tile ``runs/ci_figures.md``
precharge_off_fast       ff                   >= 0 ps    271.93 ps                extracted tile ``runs/ci_figures.md``
sense_trip_mismatch      ff, 30 samples       <= 1689 mV 1619.4 mV                schematic      ``runs/ci_figures.md``
far_read_mismatch        ss, 85 C, 30 samples <= 0.55 ns 0.50623 ns               schematic      ``runs/ci_figures.md``
write_mismatch           ss, 30 samples       <= 1.5 ns  0.51535 ns               schematic      ``runs/ci_figures.md``
output_hold              ff                   >= 0.5 ns  0.70288 ns               extracted tile ``runs/ci_figures.md``
ctrl_outputs_slow        slow Liberty, 5%     >= 0 ns    0.027 ns                 routed logic   ``runs/ci_figures.md``
                         derate
ctrl_outputs_fast        fast Liberty, 5%     >= 0 ns    0.0057 ns                routed logic   ``runs/ci_figures.md``
                         derate
idle_pins_moved          ff, idle cycles      <= 0 lines 0 lines                  schematic      ``runs/ci_figures.md``
idle_pins_setup          ss, read after idle  >= 0 ns    0.43994 ns               schematic      ``runs/ci_figures.md``
falling_edges_function   ff, 15 cycles        0 errors   0 errors                 extracted tile ``runs/ci_figures.md``
fall_le_to_precharge     ff                   >= 0 ps    409.8 ps                 extracted tile ``runs/ci_figures.md``
fall_le_to_park          ff                   >= 0 ps    441.4 ps                 extracted tile ``runs/ci_figures.md``
fall_rwl_to_precharge    ff                   >= 100 ps  115.7 ps                 extracted tile ``runs/ci_figures.md``
fall_wwl_to_release      ff                   >= 200 ps  380.1 ps                 extracted tile ``runs/ci_figures.md``
fall_wl_to_predecode     ff                   >= 200 ps  252.6 ps                 extracted tile ``runs/ci_figures.md``
======================== ==================== ========== ======================== ============== ======================

Where a row runs at more than one corner or temperature, the figure is the
worst, at the condition given. far_read_mismatch, the bitline stage of the
first release's budget, is met now that rbl starts a read at supply and the
wordline rises faster. The tile's own row (tile_bitline) is judged in
``signoff/tile.toml``, which signed off in the same run.

7.3 Read access stages
----------------------

The read access bench splits the read of a 1 after idle cycles into stages,
which are listed in the following table against the budget of the second
release, from the read_access logs of the CI run of this release, with every
controller output at its bound (``runs/ci_time.txt``).

========================================== ========= ========== ==========
Stage                                      Budget    ss, 0 C    ss, 85 C
========================================== ========= ========== ==========
clk pin to the enables at the domino feet  0.50 ns   0.60111 ns 0.57356 ns
Domino, driver and the far end of rwl      0.25 ns   0.28026 ns 0.28318 ns
Far cell pulls rbl to 75% of supply        0.50 ns   0.42876 ns 0.49238 ns
Sense, latch and output driver             0.50 ns   0.37402 ns 0.31504 ns
Read of a 1 after idle                     1.75 ns   1.68415 ns 1.66416 ns
Read of a 0 after idle                               1.57176 ns 1.55340 ns
========================================== ========= ========== ==========

The read meets its 1.8 ns row (read_access_budget) and the 2.0 ns stretch
goal at both temperatures. The enable stage is over its budget because each
enable branch waits for a copy of the clock gate's root delayed by two
inverters, which holds the enables back until the address of the next
access has settled at the predecoders (section 4). The bitline and sense
stages are under budget. Precharge turns off (pre_n at half supply) 557.5 ps
before the far end of rwl rises at 0 C and 542.3 ps before it at 85 C.

In the first release the same read took 2.454 ns at 0 C: 0.982 ns to the
enable tree's output behind the controller's 0.60 ns rwlen bound and a kit
buffer tree, 0.331 ns of wordline, 0.511 ns of bitline and 0.629 ns of
sense (CI run of 872f1bc, ``runs/ci_figures.md`` as committed in b3e0eab).

7.4 Falling-edge intervals
--------------------------

After the clock falls, every action that could disturb a selected cell must
wait for the wordlines. Each rule is kept by a delay in the block that acts,
as listed in the following table. An interval is timed from the far end of a
wordline (or le) at 10% of supply to the delayed signal at half supply, or to
a predecoded line leaving its rail.

=============================== ========= ========================================
Interval                        Rule      Delay that keeps it
=============================== ========= ========================================
le low to precharge turn-on     >= 0 ps   precharge delay in coltiming
le low to park turn-on          >= 0 ps   park delay in coltiming
rwl low to precharge turn-on    >= 100 ps precharge delay in coltiming
wwl low to write-driver release >= 200 ps wen delay in coltiming, with the data
                                          latch in wrdrv
Wordline low to predecoded line >= 200 ps opening delay of the predecoder's input
                                          latch after rwlen_g3 and wwlen_g3 fall
=============================== ========= ========================================

The falling_edges bench times these intervals. It runs a 15-cycle sequence on
the macro netlist, in which rows 63 and 0 alternate through writes, reads and
idle cycles so that every kind of cycle ends before every other kind once.
Its solver takes at most a 20 ps step, and it counts wordline misses, wrong
bits and stray dout edges as errors. Its six rows judge the intervals at ff,
where the delay stages are shortest against the paths they wait for, and the
checkerboard judges function at every corner.

The checkerboard printed these intervals before, and every one was negative
at every corner once the extracted tile was in the macro. Its 500 ps longest
step caused that. The steps after a clock fall grow to 137, 273 and 500 ps,
so a wordline that falls in about 175 ps was drawn over one or two steps. The
checkerboard's deck at ff, rerun by hand with a 100 ps step, moved the first
predecoded line change from before the fall of wwl63 to 359 ps after it
(``runs/falling_edges.txt``, solver check).

The intervals at ff are listed in the following table, each the smallest
over the cycles of the sequence, from the falling_edges log of the CI run of
this release (``runs/ci_time.txt``), beside those of the first release (CI
run of 872f1bc). The other corners were recorded for the first release
(``runs/falling_edges.txt``) and have not been rerun with this one.

=============================== ========= ============= =============
Interval                        Rule      ff, this      ff, first
                                          release       release
=============================== ========= ============= =============
Errors                          0         0             0
le low to precharge turn-on     >= 0 ps   409.8 ps      442.4 ps
le low to park turn-on          >= 0 ps   441.4 ps      212.0 ps
rwl low to precharge turn-on    >= 100 ps 115.7 ps      132.9 ps
wwl low to write-driver release >= 200 ps 380.1 ps      303.1 ps
Wordline low to predecoded line >= 200 ps 252.6 ps      234.6 ps
=============================== ========= ============= =============

Every interval meets its rule. The least margin is that of the precharge
turn-on, 15.7 ps over its 100 ps rule. Its delay devices were shortened
from 0.45 to 0.38 um so that a bitline discharged by one read is at 95% of
supply or more at the next edge at ss (section 7.2), and the two rules pull
that delay in opposite directions.

7.5 Planted faults
------------------

Each planted fault is a patch that the sign-off applies to a copy of the
project, and the named check must fail on that copy. The faults are listed in
the following table, with what each patched copy gave in the CI run
(``runs/ci_time.txt``).

========================= ================================== =============== ================================
Fault                     Slip                               Must fail       Patched copy in the CI run
========================= ================================== =============== ================================
diode_pulldown            The chosen cell's right pull-down  hold_snm        38.26 mV at ff
                          has its gate on its own drain
                          (qb).
short_pullup              The chosen cell's right pull-up is leakage_saving  -705.81%
                          drawn at minimum length.
tile_swapped_lvt          The tile script gives              LVS of the tile LVS failed
                          cell8t_rstd_slvt the layers of
                          the other mixed variant, so its
                          four tile cells are drawn with an
                          lvt read stack and standard
                          storage devices
                          (``signoff/tile.toml``).
read_q_without_en         The read qualifier is latched from ctrl_bench      26 failures
                          we alone, without en, so read_q
                          rises in idle cycles and the clock
                          gate would fire a read wordline.
========================= ================================== =============== ================================

A fifth patch swaps two outputs of the upper predecoder. It is not a sign-off
fault, because no fault is aimed at the checkerboard's rows, and
``make fault-predecoder`` records it on the checkerboard at tt: 119 and 118
errors for the two patterns (``runs/fault_predecoder.txt``). The patch has
since been regenerated against the emitter that wires the predecoders to the
enables, and that record has not been rerun with it.

8. Standby leakage
==================

Standby means clk and en low, every wordline low, every rbl parked at ground,
and wbl and wblb held high. The leakage saving is the smallest over the data
patterns all 0, all 1 and checkerboard, against the all-lvt macro with the
same periphery in the same standby state.

The figures in this section come from the run of the leakage model at ff,
1.98 V, 85 C with the kit's combined model set in the CI run, whose printed
tables and figures are in its log (``runs/ci_time.txt``). Its rows are in
``runs/ci_figures.md``, and the model's own record of the same design
(``runs/leakage_model_ff.txt``) holds the same figures.
The model finds the operating point of one cell of each variant storing 0 and
1, and of every periphery block and kit cell in its standby state, and adds
them up over the 2048 bits and the periphery. The decks set gmin to 1e-15,
and the chosen cell's leakage moves by 0.016% when gmin is lowered to 1e-17.

The leakage of one cell is listed in the following table.

================= ============ ============ ============ ============
Variant           rbl parked,  rbl parked,  rbl high,    rbl high,
                  stores 0     stores 1     stores 0     stores 1
================= ============ ============ ============ ============
cell8t_rlvt_slvt  445.0 pA     445.0 pA     467.0 pA     547.0 pA
cell8t_rlvt_sstd  60.4 pA      60.4 pA      82.4 pA      162.4 pA
cell8t_rstd_slvt  445.0 pA     445.0 pA     446.6 pA     458.4 pA
cell8t_rstd_sstd  60.4 pA      60.4 pA      62.1 pA      73.9 pA
================= ============ ============ ============ ============

The standby current of the macro, by variant and pattern, is listed in the
following table.

================= ========= ========= ============ ======================
Variant           All 0     All 1     Checkerboard Saving against all-lvt
================= ========= ========= ============ ======================
cell8t_rlvt_slvt  952.0 nA  952.0 nA  952.0 nA     reference
cell8t_rlvt_sstd  164.5 nA  164.5 nA  164.5 nA     82.7%, chosen
cell8t_rstd_slvt  952.0 nA  952.0 nA  952.0 nA     0.0%
cell8t_rstd_sstd  164.5 nA  164.5 nA  164.5 nA     82.7%
================= ========= ========= ============ ======================

With rbl parked, the read stack has no voltage across it and a cell leaks the
same whatever it stores. The variants with the same storage devices therefore
leak alike, and the saving of the chosen variant is 82.72% with every
pattern. That figure is the leakage_saving row of the CI run, and it meets
the limit of 50% and the stretch goal of 65%.

.. figure:: plots/leakage_ff.png

   Standby current of the macro by variant and pattern at ff, 1.98 V, 85 C,
   with the periphery (grey) at the foot of every bar and its share of the
   variant's standby above each group. Written by
   ``doc/plots/plot_datasheet.py`` from ``runs/leakage_model_ff.txt``, the
   model's record of the CI run of 1cac36d.

The periphery by part, in standby and with every rbl held high (the
conventional idle state), is listed in the following table.

=============================== ============= ================
Part                            rbl parked    rbl held high
=============================== ============= ================
Precharge, 32 columns           3.6 nA        3552.1 nA
Write drivers, 32 columns       11.0 nA       11.0 nA
Sense, 32 columns               1.5 nA        3.8 nA
Column timing                   0.4 nA        357.3 nA
Clock gates                     0.8 nA        479.0 nA
Row drivers, 64 rows            2.0 nA        2.0 nA
Predecoders                     3.4 nA        3.4 nA
Buffers                         6.8 nA        7.1 nA
Controller, synthesised cells   11.4 nA       11.4 nA
Periphery                       40.73 nA      4426.99 nA
=============================== ============= ================

The periphery's share, the idle state and the model's agreement with the
transistors are listed in the following table.

=================================================== ==========================
Figure                                              Value
=================================================== ==========================
Periphery share of the all-lvt macro's standby      4.28%
Periphery share of the chosen macro's standby       24.76%
Chosen macro with every rbl held high (idle)        4595.8 nA all 0,
                                                    4759.6 nA all 1,
                                                    4677.7 nA checkerboard
Saving with every rbl held high, smallest (all 1)   14.20%
Model against transistors, simulated row and column 2.5% (44.33 nA against
                                                    45.47 nA)
=================================================== ==========================

With every rbl held high the precharge and column timing blocks dominate. The
read stack then has the supply across it, so the rstd variants leak less than
the rlvt ones, most of all where the cells store 1. Parking rbl takes the chosen macro from 4595.8 nA to
164.5 nA with all 0. In the idle state the precharge's gate driver, the
column timing's output stage and the clock gates' pre_n drivers are off with
the supply across them, so they dominate there, and not in standby.

The model is checked against a transient of the macro netlist, which holds
104 real cells (row 63, column 31 and the extracted tile). The netlist runs an
idle cycle, a write of row 63 over a preloaded checkerboard and another idle
cycle, and the clock then stays low for 3 us. The current of every source
(vdd, the input drivers' supply and the inputs left high) is averaged over
the last 0.3 us. The record of this run does not give the drift between
windows.
The model adds up the same cells in their stored states and the same blocks,
with the bench's own input drivers and dout loads, and it takes the
predecoders, the write drivers and the controller's output buffers in the
controller's standby state, with addr_l and din_l at 0. It gives 44.33 nA
against the transient's 45.47 nA, an error of 2.5% against the
model_agreement limit of 15% (CI run of 1cac36d).

The error was 0.22% before the controller's access latches were gated by en
(``runs/leakage_model_ff.txt`` as committed in 474c8d9), and 4.81% after,
while the model still placed the predecoders, the write drivers and the
output buffers at the last cycle's address and data. With the standby state
it was 1.86% before the predecoder's input latch. Both later runs are in
``runs/leakage_model_ff_earlier.txt``. The rest of the difference has not
been analysed.

The selection record (``runs/selection.txt``) was made before the model, with
a fixed periphery of 90 nA, and predicts 1021.8 nA for the all-lvt macro and
234.0 nA for cell8t_rlvt_sstd, a saving of 77.1%. That prediction only ranks
the variants, and the selection now takes its periphery from the model's
block runs. With the model's earlier periphery of 48.4 nA, the selection in
the build printed a saving of 80.4% for cell8t_rlvt_sstd. That is the figure
of the build log (``build/selection.log``), which is not a record, and the
build has not been read with the current periphery. The model's periphery of
54.94 nA replaces the estimate of about 180 nA in finding R5 of the Nectile
design review results (section 5).

9. Bit-failure estimate
=======================

The leakage model also runs 30 fixed-seed mismatch samples of the chosen cell
for its hold and write margins, and estimates from them the failure
probability of one bit and of the macro (``runs/leakage_model_ff.txt``). The
hold margin is the hold SNM. The write margin is the supply less the lowest
write wordline voltage that flips the cell from 1 to 0, with the wordline
ramped over 100 ns. The margins are listed in the following table.

============ =============== ========== ========= ========== ================
Margin       Condition       Mean       Sigma     Lowest     Mean over sigma
============ =============== ========== ========= ========== ================
Hold SNM     sf, 1.62 V, 0 C 550.7 mV   11.5 mV   528.6 mV   47.99
Write        ss, 1.62 V, 0 C 576.1 mV   35.8 mV   508.9 mV   16.08
Write        sf, 1.62 V, 0 C 782.9 mV   62.2 mV   629.4 mV   12.59
============ =============== ========== ========= ========== ================

The write margin at sf reaches fewer sigmas than at ss and is the one taken.
The record states the assumption behind the tail as follows::

   failure rate from a Gaussian fit to each margin, extrapolated past the sampled range (about 2 sigma for 30 samples); hold and the worse write (write_sf) taken as independent

The failure probabilities are listed in the following table.

====================================================== ==========
Figure                                                 Value
====================================================== ==========
Failure probability of one bit                         1.203e-36
Probability that at least one of the 2048 bits fails   2.464e-33
====================================================== ==========

Both figures lie far outside what 30 samples can show, so they come from the
fitted tails and not from any failure that was observed.

10. Area and layout
===================

Only the 4 by 4 test tile is drawn. It mixes the four variants under the
kit's ordinary logic rules, with every variant beside every other one in
both directions, and ends the critical column at rows 60 to 63, columns 28
to 31 with the chosen variant at the far cell. The area of the whole macro is
not reported. The tile's figures are listed in the following table
(``runs/tile_checks.txt``).

================================= ==============================================
Figure                            Value
================================= ==============================================
Cell footprint                    3.890 um by 3.645 um, 14.18 um²
Tile, bounding box of the GDS     16.870 um by 15.020 um, 253.39 um²,
                                  15.84 um² a bit
Tile, layout script's outline     16.660 um by 15.020 um, 250.23 um²,
                                  15.64 um² a bit
DRC                               0 errors (the kit's KLayout deck and Magic's
                                  full rules)
LVS                               match
Extracted wire a cell             rbl 0.725 fF, wbl 0.729 fF, wblb 0.698 fF,
                                  rwl 1.319 fF, wwl 1.237 fF
rbl to rbl coupling a cell        0 fF
================================= ==============================================

.. figure:: tile_layout.png
   :width: 60%

   The drawn 4 by 4 tile. Rendered by ``layout/plot_tile.py`` from the built
   GDS and reduced to a 64-colour palette by ``doc/plots/plot_datasheet.py``
   (``make plots``, ``runs/plots.txt``).

11. Limits of use
=================

- The macro is specified at 200 MHz only. rbl has no keeper, so a
  non-discharging read relies on the bitline holding its precharge through
  the high phase, and a longer high phase erodes the bitline margin.
- The clock must be stopped low. With the clock stopped high in a read, the
  read wordline stays raised and the sense latch stays open, so the
  precharged rbl of a stored 0 droops through leakage until dout turns.
- There is no retention mode. Leakage and margins are given at the full
  supply, without source biasing, and nothing is trimmed.
- At ff, 1.98 V, 0 C, a crossed corner outside the sign-off corners, the
  predecoded lines of the first release had the least margin after the
  wordlines fall: 207.8 ps against the rule of 200 ps in the falling_edges
  bench (``runs/falling_edges.txt``) and 204.9 ps in the predecoder's block
  bench (``runs/crossings_predec3to8.txt``). The crossed corners have not been
  rerun with this release, whose precharge turn-on keeps 15.7 ps over its
  100 ps rule at ff, 1.98 V, 85 C (section 7.4).

12. Open items
==============

Every row that is not met and every part not built yet stands in
``signoff/pending`` with its reason and best figure. Only ``SIGNOFF PASS`` on
the last line of a ``signoff run`` is a sign-off. When this datasheet was
written, ``signoff/pending`` held the following items:

- supply_current, 3.0854 mA at tt against 2 mA in the CI run of 1cac36d. The
  rebuilt sense's ratioed first stage draws 338 uA a column while le is open
  on a bitline that stays high (``runs/sense_static_current.txt``), against
  39 uA in the first release.
- crossing_wire_corners, a case at crossed corners outside the sign-off
  corners. The wire corners move the kit's resistor and capacitor models but
  not the plain wire ladders and tile capacitances.
- The parts of the later steps of the second release: the matched cell with
  its storage rail vssc, straps on the row rails, rwl and wwl kept apart, the
  leakage model in both model sets and its census against the netlist, the
  bit-failure bound, the cell's area and the source-biased retention mode.
