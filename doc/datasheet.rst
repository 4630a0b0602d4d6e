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

2. Block diagram
================

The macro is built from the blocks below. Every block is one xschem
schematic, apart from the controller, which is synthesisable SystemVerilog
co-simulated with the transistors.

::

   clk en we addr[5:0] din[31:0]
     |                    |
   +-v--------------------v-+
   | nectile_ctrl           |-- addr_l[5:0] --> predec3to8 x2 --> pa[7:0] pb[7:0]
   | input latches open     |-- rwlen, wwlen --> enable tree --+       |
   | while clk is low,      |                                  v       v
   | gated enables          |                       rowdrv x64 (clocked domino)
   |                        |                          | rwl[63:0]  | wwl[63:0]
   |                        |-- pre_n, park, wen --> coltiming --> delayed buses
   |                        |-- wen, din_l[31:0] --> wrdrv x32 --> wbl, wblb
   |                        |-- pre_n, park -------> precharge x32 --> rbl[31:0]
   |                        |-- le ----------------> sense x32 --> dout[31:0]
   +------------------------+      cell array 64 x 32 on wwl, rwl, wbl, wblb, rbl

The blocks are listed in the following table.

============== ==============================================================
Block          Function
============== ==============================================================
cell8t_*       8T bitcell in four variants. A stored 1 discharges rbl.
               Pull-downs are twice the read stack's width.
predec3to8     Static 3-to-8 predecoder behind an input delay stage, so the
               predecoded lines move only after the wordlines have fallen.
rowdrv         One row: two clocked domino NAND2 gates with keepers, one for
               each wordline.
coltiming      Delayed precharge turn-on, park turn-on and write-driver
               release, shared by the 32 columns.
precharge      PMOS precharge of one read bitline and the NMOS that parks it
               at ground. Only the turn-on edges are delayed.
wrdrv          Cross-coupled write driver with its own data latch, which
               holds the word until the delayed wen falls.
sense          Ratioed skewed inverter (trip near 72% of supply at ss), a
               latch transparent while le is high, and the output driver.
nectile_ctrl   Input latches and clock-gated enables. rwlen and le are
               clk·en·!we, wwlen and wen are clk·en·we.
============== ==============================================================

3. Ports
========

The ports are listed in the following table.

======== ========= ===== =====================================================
Port     Direction Width Function
======== ========= ===== =====================================================
clk      input     1     Clock. The rising edge starts an access.
en       input     1     Access enable, latched at the rising edge.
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

The input latches are transparent while clk is low and close at its rising
edge. The sense latches are transparent while le is high and close at the
falling edge of clk. The timing parameters are listed in the following
table. Setup and hold are the input timing that every macro bench applies, so
they are what has been simulated, not the least values that work. The
benches change every input 0.3 ns after a rising edge, through a kit buf_2
from a source with 100 ps edges.

============================== ====== ====== ==== =====================================
Parameter                      Min    Max    Unit Condition and run
============================== ====== ====== ==== =====================================
Cycle time                     5.0    5.0    ns   200 MHz only, 50% duty
Setup, addr, we and din        4.7           ns   every macro bench
Hold, en, addr, we and din     0.3           ns   every macro bench
Setup, en after an idle cycle  2.0           ns   precharge of a parked rbl from
                                                  ground, 1.88 ns at ss from pre_n
                                                  (``runs/crossings_ss_cold.txt``)
Access time, clk to dout              2.5    ns   2.063 ns at ss, 1.62 V, 0 C
                                                  (``runs/read_access_ss.txt``)
Output hold, clk to dout       0.5           ns   0.652 ns at ff, 1.98 V, 85 C
                                                  (``runs/rbl_margin_ff.txt``)
============================== ====== ====== ==== =====================================

Access time is measured from clk at half supply at the macro pin to dout
within 10% of supply, on the far cell (row 63, column 31). The worst of three
reads counts: the first read after idle cycles, a read of 1 after a read of
1, and a read of 0. Output hold is measured to the first change of dout by
10% of supply. dout is valid from the access time after one rising edge to
the output hold time after the next.

dout can move during a read even when the new word equals the held one. The
sense latch opens about 0.4 ns after the rising edge, before the read
wordline has risen, and passes the precharged bitline as a 0 until the cell
has pulled it below the trip point. At ss a held 1 dips to 1.29 V at 0 C and
to 1.06 V at 85 C, and is back above 90% of supply 1.84 ns after the edge
(``runs/read_access_ss.txt``). At ff it falls through half supply, to
0.67 V, for 110 ps (``runs/rbl_margin_ff.txt``). A receiver must therefore
sample dout only between the access time and the output hold time.

clk and en must be low from power-up. With en low the controller keeps every
rbl parked and every wordline low, so no cell is disturbed while the supply
settles. The array content and dout are undefined after power-up, and dout
takes a defined value at the first read. There is no reset input.

The read of a 1 at ss, 1.62 V, 0 C is shown below.

.. figure:: plots/read_ss.png

   Far cell read after two idle cycles at ss, 1.62 V, 0 C, with the extracted
   tile. Written by ``doc/plots/plot_datasheet.py`` (``make plots``) from
   the run recorded in ``runs/plots_read_access_ss.txt``.

5. Operating conditions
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
tlogic is the controller's clock-to-output delay, one gate of the kit's
standard cells, because the co-simulated RTL has none.

====== ======= ====== ===== =========== ======
Corner Process Supply Temp  Wires       tlogic
====== ======= ====== ===== =========== ======
tt     tt      1.80 V 27 C  typical     100 ps
ss     ss      1.62 V 0 C   high R, C   200 ps
ff     ff      1.98 V 85 C  low R, C    60 ps
sf     sf      1.62 V 0 C   typical     150 ps
fs     fs      1.62 V 85 C  typical     150 ps
====== ======= ====== ===== =========== ======

6. Results
==========

6.1 Rows of the specification
-----------------------------

The rows of the specification, as locked in ``signoff/nectile.limits.toml``,
are listed in the following table with their figures. The function rows come
from one whole CI run on a fresh clone of commit 2a2c0e6, whose figure table
is copied in ``runs/ci_figures.md``. The other transistor figures come from
single-bench runs on the same circuit and agree with that CI run. A row
marked pending has no figure yet and stands in ``signoff/pending``.

====================== ======================= =========== ==================== ============== ============================
Row                    Condition               Limit       Figure               Source         Run
====================== ======================= =========== ==================== ============== ============================
function_typical       tt, patterns 0 and 1    0 errors    0 errors             extracted tile ``runs/ci_figures.md``
function_typical_bits  tt, patterns 0 and 1    >= 95 bits  95 bits              extracted tile ``runs/ci_figures.md``
function               every corner, patterns  0 errors    0 errors at every    extracted tile ``runs/ci_figures.md``
                       0 and 1                             corner
function_bits          every corner, patterns  >= 95 bits  95 bits at every     extracted tile ``runs/ci_figures.md``
                       0 and 1                             corner
read_access            ss, 0 C and 85 C        <= 2.5 ns   2.063 ns at 0 C,     extracted tile ``runs/read_access_ss.txt``
                                                           1.995 ns at 85 C
read_access_stretch    ss, 0 C and 85 C        <= 2.0 ns   2.063 ns at 0 C,     extracted tile ``runs/read_access_ss.txt``
                                                           missed (stretch)
write_time             ss                      <= 1.5 ns   0.537 ns             extracted tile ``runs/write_time_ss.txt``
rbl_margin             ff                      >= 300 mV   530 mV (trip         extracted tile ``runs/rbl_margin_ff.txt``
                                                           1.545 V, rbl 2.076 V
                                                           at latch close)
hold_snm               every corner at 1.62 V, >= 200 mV   470 mV at sf, the    schematic      ``runs/ci_figures.md``,
                       mean - 3 sigma of 30                worst corner                        ``runs/hold_snm_sf.txt``
leakage_saving         ff                      >= 50%      pending              model          none yet
leakage_saving_stretch ff                      >= 65%      pending (stretch)    model          none yet
supply_current         tt, reads and writes    <= 2 mA     1.599 mA             extracted tile ``runs/power_tt.txt``
                       alternating
model_agreement        ff                      <= 15%      pending              model against  none yet
                                                                                extracted tile
ctrl_bench             RTL testbench           0 failures  pending              RTL            none yet
ctrl_bench_checks      RTL testbench           >= 100      pending              RTL            none yet
ctrl_reset             Icarus reset test       0 unknown   pending              RTL            none yet
ctrl_setup_slow        slow library, 5% derate >= 0 ns     pending              routed logic   none yet
ctrl_hold_slow         slow library, 5% derate >= 0 ns     pending              routed logic   none yet
ctrl_setup_fast        fast library, 5% derate >= 0 ns     pending              routed logic   none yet
ctrl_hold_fast         fast library, 5% derate >= 0 ns     pending              routed logic   none yet
ctrl_route_drc         routed controller       0           pending              routed logic   none yet
ctrl_route_antenna     routed controller       0           pending              routed logic   none yet
====================== ======================= =========== ==================== ============== ============================

The checkerboard compares 95 bits in each run: column 31 of every row and the
rest of row 63. Pattern 0 writes the checkerboard over its preloaded inverse
and reads it back, and pattern 1 does the reverse, so every real cell flips.
Every cycle also checks that only the addressed wordline rises and that dout
moves only in a read.

The hold margin at each corner is listed in the following table, as mean
minus 3 sigma of 30 fixed-seed samples of the weakest variant at 1.62 V.

====== ======================== ==========================
Corner Hold SNM, mean - 3 sigma Run
====== ======================== ==========================
tt     548.0 mV                 ``runs/hold_snm_tt.txt``
ss     582.7 mV                 ``runs/hold_snm_ss.txt``
ff     502.1 mV                 ``runs/hold_snm_ff.txt``
sf     469.6 mV                 ``runs/hold_snm_sf.txt``
fs     603.6 mV                 ``runs/hold_snm_fs.txt``
====== ======================== ==========================

.. figure:: plots/hold_butterfly.png

   Hold butterflies of the four variants at sf, 1.62 V, 0 C with nominal
   devices (SNM 503 mV with lvt storage devices, 557 mV with standard ones).
   Variants with the same storage devices overlap. Written by
   ``doc/plots/plot_datasheet.py`` (``make plots``) from the run recorded in
   ``runs/plots_hold_snm_sf.txt``.

6.2 Rows of the project
-----------------------

The rows that the project adds in ``signoff/nectile.toml`` and
``signoff/tile.toml`` are listed in the following table. The mismatch rows
run 30 fixed-seed samples of one cell or one block with the extracted line
loads, and are judged on mean plus 3 sigma.

=================== ==================== ========== ======================== ============== ================================
Row                 Condition            Limit      Figure                   Source         Run
=================== ==================== ========== ======================== ============== ================================
sense_trip_mismatch ff, 30 samples       <= 1714 mV 1611.9 mV (mean 1539.6,  schematic      ``runs/mismatch_sense_trip.txt``
                                                    sigma 24.1)
far_read_mismatch   ss, 85 C, 30 samples <= 0.55 ns 0.606 ns (mean 0.561,    schematic      ``runs/mismatch_far_read.txt``,
                                                    sigma 0.015), not met                   ``runs/far_read_attempts.txt``
write_mismatch      ss, 30 samples       <= 1.5 ns  0.539 ns (mean 0.457,    schematic      ``runs/mismatch_cell_write.txt``
                                                    sigma 0.027)
output_hold         ff                   >= 0.5 ns  0.652 ns                 extracted tile ``runs/rbl_margin_ff.txt``
tile_bitline        ss, 0 C and 85 C     <= 0.55 ns 0.353 ns at 0 C,         extracted tile ``runs/tile_checks.txt``
                                                    0.405 ns at 85 C         alone
=================== ==================== ========== ======================== ============== ================================

far_read_mismatch is the bitline stage of the read budget. It is missed after
three attempts on the read bitline's wire, while the read stack stays at
minimum width and read access is met, and it stays in ``signoff/pending``.

6.3 Read access stages
----------------------

The read access bench splits the read of the far cell into stages, which are
listed in the following table against the read budget
(``runs/read_access_ss.txt``).

========================================== ========= ========= =========
Stage                                      Budget    ss, 0 C   ss, 85 C
========================================== ========= ========= =========
clk pin to the enable tree's output        0.60 ns   0.583 ns  0.557 ns
Domino, driver and the far end of rwl      0.35 ns   0.342 ns  0.333 ns
Far cell pulls rbl to 75% of supply        0.55 ns   0.514 ns  0.574 ns
Sense, latch and output driver             0.55 ns   0.624 ns  0.532 ns
Whole access                               2.05 ns   2.063 ns  1.995 ns
========================================== ========= ========= =========

The stretch goal of 2.0 ns is met at 85 C and missed at 0 C, where the sense
stage is slowest. With estimated loads, before the tile was drawn, the access
took 1.851 ns at 0 C (``runs/read_access_ss.txt`` as committed in c0942a1).
The drawn rbl carries 0.725 fF of wire a cell against the 0.51 fF estimate.

6.4 Falling-edge intervals
--------------------------

After the clock falls, every action that could disturb a selected cell waits
for the wordlines. The checkerboard bench prints each interval at every
corner. The intervals at ff, where they are shortest, are listed in the
following table (``runs/checkerboard_ff.txt``, a run made before the tile was
extracted into the macro).

================================================ ========== =========
Interval at ff, 1.98 V, 85 C                     Rule       Figure
================================================ ========== =========
Every rwl low to precharge turn-on               >= 100 ps  138 ps
Every wwl low to write-driver release            >= 200 ps  308 ps
Every wordline low to a predecoded line change   >= 200 ps  361 ps
================================================ ========== =========

7. Standby leakage
==================

Standby means clk and en low, every wordline low, every rbl parked at ground,
and wbl and wblb held high. The leakage saving is the smallest over the data
patterns all 0, all 1 and checkerboard, against the all-lvt macro with the
same periphery in the same standby state. The figures in this section come
from the leakage model at ff, 1.98 V, 85 C, which has not been run yet, so
each stands as pending.

The standby current of the macro in nA, by variant and pattern, is listed in
the following table.

================= ========= ========= ============ ====================== =========
Variant           All 0     All 1     Checkerboard Saving against all-lvt  Run
================= ========= ========= ============ ====================== =========
cell8t_rlvt_slvt  pending   pending   pending      reference              none yet
cell8t_rlvt_sstd  pending   pending   pending      pending                none yet
cell8t_rstd_slvt  pending   pending   pending      pending                none yet
cell8t_rstd_sstd  pending   pending   pending      pending                none yet
================= ========= ========= ============ ====================== =========

The periphery (controller, buffers, predecoders, row drivers and columns),
the conventional idle state with every rbl held high, and the model's
agreement with the transistors are listed in the following table.

=================================================== ========== =========
Figure                                              Value      Run
=================================================== ========== =========
Periphery standby current                           pending    none yet
Periphery share of the all-lvt macro's standby      pending    none yet
Chosen macro with every rbl held high (idle)        pending    none yet
Model against transistors, simulated row and column pending    none yet
=================================================== ========== =========

Before the model, the selection tool predicts the standby current from the
transistor tables with a fixed periphery of 90 nA: 1021.8 nA for the all-lvt
macro and 234.0 nA for cell8t_rlvt_sstd, a saving of 77.1%
(``runs/selection.txt``). That prediction only ranks the variants and is not
the figure of the leakage_saving row. The periphery was simulated block by
block at about 180 nA during the design review (Nectile design review
results, section 5), so the model's saving is expected to be lower.

The leakage plot by variant and pattern is written by
``doc/plots/plot_datasheet.py`` from ``runs/leakage_model_ff.txt`` once the
model has run. Until then ``make plots`` stops at that plot with an error
(``runs/plots.txt``), and the plot is left out of this datasheet.

8. Bit-failure estimate
=======================

The leakage model also takes the hold and write margins of fixed-seed
mismatch runs and estimates the bit-failure rate of the macro from them. It
has not been run yet. The figures are listed in the following table.

====================================== ================== ========== =========
Figure                                 Condition          Value      Run
====================================== ================== ========== =========
Hold failure probability of one bit    1.62 V, worst      pending    none yet
                                       corner
Write failure probability of one bit   ss, 1.62 V, 0 C    pending    none yet
Expected failing bits in 2048          worst corner       pending    none yet
====================================== ================== ========== =========

9. Area and layout
==================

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

10. Limits of use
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
  predecoder block bench shows the first predecoded line moving 137 ps after
  the wordline is low, against the rule of 200 ps
  (``runs/crossings_ff_cold_highv.txt``). The macro has not been run at that
  condition, and the case stands in ``signoff/pending``.

11. Open items
==============

Every row that is not met and every part not built yet stands in
``signoff/pending`` with its reason and best figure. Only ``SIGNOFF PASS`` on
the last line of a ``signoff run`` is a sign-off. When this datasheet was
written, the open rows were those of the leakage model, the controller's
testbench, reset test and flow, and far_read_mismatch.
