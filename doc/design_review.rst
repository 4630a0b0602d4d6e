=============================
Nectile design review results
=============================

1. Scope
========

The plan was read against the specification before design work started. Each
finding below was worked as a concrete failing case, the plan was corrected,
and a test or recorded run covers the correction. No limit of the
specification was eased. Findings marked for a later step are listed in
``signoff/pending`` until the part that they cover is built.

2. First review
===============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At ff, 1.98 V, 85 C with rbl held high, the read access device and the
       pull-down of an all-lvt cell leak alike, so a hybrid variant cannot
       save more than about a third.
     - high
     - rbl is parked low while en is low, pull-downs are twice the read
       stack's width, and pull-up leakage is budgeted.
     - The selection tool's printed table of predicted savings at ff (build
       log). The leakage_saving row follows with the model (third step).
   * - DR2
     - At ff, new din and new predecoded lines reach the array within
       100 ps of the clock fall, before the previous wordline is low, so a
       row is written with part of the next word.
     - high
     - Every action after the fall waits for the wordlines: wrdrv latches its
       data and drives until its delayed wen falls, the predecoder's input
       latch opens a delay after the enables fall, and precharge turn-on is
       delayed.
     - The checkerboard bench changes addr and din at the hold time after
       every rise. The falling_edges bench times each interval with a 20 ps
       step and holds the margins at ff in its rows
       (``runs/falling_edges.txt``).
   * - DR3
     - Read enables rose in write cycles, so dout dropped and read stacks
       fought precharge.
     - medium
     - rwlen and le are clk and en and not we. wwlen and wen are clk and en
       and we.
     - The checkerboard's read, write and idle tail counts any dout edge
       outside a read. A controller bench check follows (third step).
   * - DR4
     - A checkerboard cannot see aliased addresses in column 31, and an
       ascending write sweep hides them.
     - high
     - Every cycle checks that only the addressed wordline passes half supply
       and every other stays below 10%. Rows are written downward and read
       upward.
     - ``make fault-predecoder`` applies a swapped pair of predecoder outputs
       to a copy and records the checkerboard at tt in
       ``runs/fault_predecoder.txt``: 119 and 118 errors for the two
       patterns, 72 of them wordline misses in each, from the recorded
       waveforms judged again after the judge fix listed in the design
       failures.
   * - DR5
     - A split of variants by row group rests on a few picoseconds of
       guard band.
     - high
     - One variant fills the array, apart from the test tile.
     - ``tests/test_selection.py`` checks that the cell map has one variant
       outside the tile.
   * - DR6
     - The tables lacked ss at 85 C and 1.62 V at tt and ff, where locked rows
       are judged.
     - high
     - Tables at every condition of every locked row. A missing entry stops
       the tool, and a failed variant can be excluded.
     - ``tests/test_selection.py``: a missing entry fails, and a ranking that
       changes with temperature is handled.
   * - DR7
     - The read chain was budgeted at 2.05 ns but summed to 2.4 to 2.6 ns
       at ss.
     - medium
     - Budgets of 0.60 and 0.55 ns, a two-level enable tree, a trip point
       near 75% of supply, and access timed from clk at the macro pin.
     - The read_access bench prints each stage's delay.
   * - DR8
     - Leakage droop was over-budgeted and coupling from a discharging
       neighbour was not modelled.
     - medium
     - Coupling between read bitlines is in the netlist, and the trip point
       may rise to 1.55 V at ff.
     - The rbl_margin bench, with discharging neighbours.
   * - DR9
     - One checkerboard run of 256 cycles would exceed the 30-minute time-out.
     - medium
     - One run a pattern over a preloaded inverse, 142 cycles, minutes = 45.
     - ``make record-checkerboard`` times both patterns at tt side by side
       and keeps the result in ``runs/checkerboard_tt.txt``: 1849 s (31
       minutes) for both, with three more ngspice runs on the 8 cores at
       the same time.
   * - DR10
     - A write bitline floated in standby after a write.
     - medium
     - wrdrv pulls both lines high once its delayed wen has fallen.
     - The leakage tables state the bitline levels. The model's agreement
       transient follows (third step).
   * - DR11
     - Precharge release was delayed on both edges and overlapped the
       wordline rise.
     - medium
     - Only the turn-on edge of precharge is delayed.
     - The read_access bench prints the interval from pre_n rising to rwl
       rising.
   * - DR12
     - Minimum-length pull-ups and periphery PMOS leak far more than the
       NMOS devices that the variants trade.
     - high
     - Cell pull-ups are 0.3 um long, and every periphery PMOS that is off
       in standby with the supply across it is hvt or at least 0.25 um long.
     - The tables' standby leakage per variant and the selection's printed
       savings. A per-block periphery figure follows with the model (third
       step).

The clock must be stopped low. The read bitline has no keeper, so the macro is
specified at 200 MHz only.

3. Second review
================

A second reading of the plan and the specification raised four cases. Each
was run on the shortest simulation that shows it; the table gives what held
and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 28 26

   * - No.
     - Failing case
     - Held
     - Fix
     - Covered by
   * - R1
     - An en setup time of 1.0 ns is shorter than the time that precharge
       takes to lift a parked read bitline from ground at ss, so the first
       read after idle starts on a low bitline.
     - yes
     - en setup is specified as 2.0 ns. The precharge block bench measures
       the lift from ground at 1.88 ns at ss from pre_n, and the precharge
       turn-on delay is inside that figure.
     - The checkerboard's tail reads row 63 in the cycle right after an idle
       cycle, with en raised 2.0 ns before the clock rise.
   * - R2
     - Nothing ties the routed delays and skew of the controller's outputs
       to the tlogic that the benches assume.
     - yes
     - The controller's SDC bounds every output's delay and the window of
       the enables, and the routed controller meets them at both Liberty
       corners (``runs/ctrl_flow.txt``). The bounds are up to 1.60 ns, well
       above tlogic.
     - Every macro bench gives each controller output its bound (the latest
       at tt, ss, sf and fs, the earliest at ff, never below tlogic), and the
       read after idle passes at ss with 0.462 ns of margin
       (``runs/idle_pins.txt``). The constraint holds a latch opening at the
       clock fall only to its bound plus 0.5 ns. The flow now times every
       opening against the bound alone (R22, rows ``ctrl_outputs_slow`` and
       ``ctrl_outputs_fast``), and the idle_pins bench gives 0.440 ns of
       margin in the CI run of the second release (``runs/ci_figures.md``).
   * - R3
     - At the clock fall, park turns on while le is still high, so a latch
       that is still open can capture a bitline being pulled to ground.
     - yes
     - Only the turn-on of the park device is delayed, through the shared
       column timing block: its gate rises 295 ps at ff and 622 ps at ss
       after park rises (precharge block bench), while le falls with park,
       tlogic after the clock fall.
     - The checkerboard's tail has a read followed by an idle cycle, with
       en lowered at the hold time, and counts a dout change outside a read.
   * - R4
     - Column 31 is at the array's edge and has one neighbour, so the
       margin bench saw one discharging aggressor where an inner column
       has two.
     - yes
     - The rbl_margin bench adds a second discharging column coupled to
       rbl31 as an inner neighbour is, and the selection counts two
       neighbours.
     - The rbl_margin bench with ``nectile_aggressor.spice``.

4. Changes to the plan made in design
=====================================

- The delays of the precharge turn-on, the park turn-on and the write
  driver's release are made once, in the shared column timing block
  ``coltiming``, and reach the 32 columns as three buses beside pre_n, park
  and wen. Each column keeps only the gates that combine the undelayed and
  the delayed signal, so only one edge is delayed. This removes 34
  transistors a column and keeps one delay for all columns. The block bench
  loads each delayed bus with the input charge of 32 columns and its wire.

5. Review of the first circuit
==============================

The macro as first built on the schematic was read again, with a fresh-clone
CI run, a standby leakage reading of every block at ff, 1.98 V, 85 C, and a
transient at a condition between the corners. Its six findings are listed in
the following table. R5 and R6 are fixed with the leakage model and stay in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - The selection predicts standby leakage with a fixed 90 nA of
       periphery. At ff, 1.98 V, 85 C the periphery was simulated at about
       180 nA (controller cells 63 to 68 nA, controller buffers about 68 nA,
       the columns 30 to 33 nA, the predecoders 12 nA), about half of the
       chosen macro's standby. The kit's standard-cell SPICE has no junction
       areas and reads about four times below the kit's Liberty for buf_2
       and dlxtn_1 at ff, 100 C, 1.95 V.
     - high
     - The leakage model simulates every periphery block in its standby
       state, the kit cells from their extracted layouts, and the selection
       takes its periphery figure from the same simulations.
     - Fixed. The ``leakage_model`` bench simulates every block and kit cell
       in its standby state by operating point, with the kit cells and the
       synthesised controller from their extracted layouts, and
       ``make model`` gives the selection the same periphery figure. At ff,
       1.98 V, 85 C this gives 46.0 nA (controller cells 8.7 nA, kit buffers
       13.7 nA), not 180 nA, with the kit's combined device models. Junction
       areas move the leakage of buf_2 by less than 1%, and both its netlists
       read 5% of the kit's Liberty at ff, 100 C, 1.95 V
       (``runs/kit_leakage_liberty.txt``), so the Liberty gap lies in the
       device models and not in the junctions.
   * - R6
     - At the default gmin every cell of a leakage deck carries about 10 pA
       of gmin current, 13 to 16% of a cell with standard storage devices.
     - medium
     - Leakage decks set gmin to 1e-15, or show that the figure no longer
       moves with gmin.
     - Fixed. Every leakage deck of the model sets gmin to 1e-15, and the
       bench runs the chosen cell again at 1e-17 and fails if its leakage
       moves by more than 1% (0.016% at ff, figure gmin_shift_pct).
   * - R7
     - CI spent 47 minutes in the benches before the tile and the mismatch
       rows were added, against a hard limit of 120 minutes. A macro run
       holds about 3.4 GB from its first step, so only five run at once.
     - medium
     - One macro run was measured at 3,467 MiB peak (checkerboard at tt,
       1183 s alone), and a deck of plain nfet_01v8 instances at 777 KiB a
       device under signoff's start-up file, so the memory is the per-device
       model card and no setting of the project lowers it. The Makefile
       runs as many benches as the available memory holds at the measured
       peak plus 10%. The checkerboard saves only the vectors that its judge
       reads. Every cycle of its sequence carries a check, so none was cut.
     - ``runs/ci_memory.txt``, and ``make record-ci``, which times one whole
       CI run on a fresh clone into ``runs/ci_time.txt``. With the extracted
       tile and the mismatch rows that run took 3760 s on 8 cores, 3646 s
       of it in the benches, against the 120-minute limit.
   * - R8
     - ``nectile/selection.py`` typed the specification's limits again.
     - low
     - The selection reads them by row name from
       ``signoff/nectile.limits.toml`` and stops on a missing row or bound.
     - ``tests/test_selection.py`` with the cases in
       ``tests/cases/selection/``.
   * - R9
     - The sense trip point and the far cell's read current were judged
       without mismatch.
     - high
     - Three rows of the project's own, each over 30 fixed-seed samples on
       a short bench: the sense trip point at ff, the far cell's read at ss,
       85 C, and the write of one cell at ss, 0 C.
     - ``sense_trip_mismatch``, ``far_read_mismatch`` and ``write_mismatch``
       in ``signoff/nectile.toml`` (``make mismatch``). The far cell's read
       misses its 0.55 ns budget and is listed in ``signoff/pending``.
   * - R10
     - A read of 1 where dout already holds 1 drives dout through a dip,
       because the sense latch opens before the wordline rises and passes
       the precharged bitline as a 0.
     - medium
     - The behaviour is kept and timed. Opening the latch only once the
       bitline has developed needs a delay that tracks the bitline, which is
       the replica self-timing of the 256-row bank. A fixed delay would have
       to cover ss and would add its length to the access time at ff. The
       read_access bench times a read of 1 after a read of 1 at ss, and the
       datasheet gives an output hold time from a bench at ff.
     - ``read_access`` prints ``t_read_11_ns`` and ``dout_dip_11_v``, and
       the ``output_hold`` row judges ``t_hold_ns`` of the rbl_margin bench
       at ff.
   * - R11
     - While en is low the input latches are still transparent through
       every low clock phase, so activity on addr, we and din toggles the
       predecoders and the write drivers' latches in standby, and standby
       leakage follows the pins.
     - medium
     - The access latches (we, addr, din) take the pins ANDed with the en
       pin, so through idle cycles they hold 0 and addr_l and din_l read 0.
       Every latch opens with the clock low alone, so none sits on a gated
       clock. This fixes the standby state of the predecoders and the write
       drivers and leaves no output unknown after power-up. With the flow's
       routed bounds on the controller outputs the read after idle first
       missed its setup by 0.445 ns at ss, because the address crossed the
       predecoder's input delay stage after en. The predecoder now holds
       the address in a latch that opens a delay after the enables fall, so
       after idle cycles the address passes straight through, and the
       margin is 0.462 ns at ss (``runs/idle_pins.txt``).
     - The ``idle_pins`` bench co-simulates the controller with both
       predecoders and one write driver through idle cycles with toggling
       pins and counts the lines that move (``idle_pins_moved`` at ff), then
       reads after idle with en at its 2.0 ns setup time and times the
       predecoded lines against the enable at the domino feet
       (``idle_pins_setup`` at ss). ``ctrl_bench`` checks the idle outputs
       in every phase, and ``ctrl_reset`` the power-up state.

5. Review of the first release
==============================

The released macro was reviewed against its own figures, a fresh-clone CI
run, the drawn tile and block benches of the read path at ss. The findings
are listed in the following table. Those marked for a later step stand in
``signoff/pending`` until the part that they cover is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At ss, 1.62 V the far cell's read took 2.454 ns nominal, about
       2.53 ns at 3 sigma of the far cell's and the sense's mismatch, and
       far_read_mismatch missed its 0.55 ns stage (0.606 ns).
     - high
     - The read path was rebuilt: clock gates at the array edge, a faster
       row driver, precharge without overshoot and a faster sense output.
     - ``read_access_budget`` (1.8 ns at ss, 0 C and 85 C),
       ``read_slice_mismatch`` (mean plus 3 sigma of 30 samples of the read
       slice bench, 2.0 ns) and ``far_read_mismatch``.
   * - R13
     - clk pin to the domino feet took 0.982 ns: the controller's 0.60 ns
       rwlen bound and a kit buf_8 into four buf_16.
     - high
     - The controller leaves its latched qualifiers (read_q, write_q), and
       the block ``clkgate`` ANDs each with the clk pin in a transistor
       NAND that roots its enable tree. Each of the four branches is a NOR
       sized for its 16 domino feet, whose rise waits for a copy of the root
       delayed by two inverters, so that a new address has settled at the
       feet. The enables still fall with the root.
     - ``read_access`` prints ``t_stage_tree_ns``; the read slice bench
       and ``read_access_budget``.
   * - R14
     - rbl started a read 60 mV above supply at ss and ended it 96 mV above
       at ff, lifted by the precharge device as it turned off.
     - medium
     - The precharge device is an hvt 3/0.15 um device, and a 1.5 um hvt
       dummy on rbl, driven in antiphase, takes back its channel charge.
       Sizing alone could not reach 20 mV at ff and still precharge a
       parked rbl in time, and pre_n's edge is not slowed.
     - ``rbl_start_slow`` (ss, read_access) and ``rbl_start_fast`` (ff,
       rbl_margin), each at most 20 mV.
   * - R15
     - Tables, selection and block benches loaded their lines with the
       first estimates, 17 to 61% below the extracted loads.
     - medium
     - The read and write tables, the selection's rbl and the precharge,
       coltiming, wrdrv, rowdrv, sense, sense_trip and idle_pins benches take
       the extracted loads (rbl 65.6 fF, wbl 72.2 fF, wblb 70.3 fF, rwl
       64.6 fF, wwl 92.4 fF).
     - ``tests/test_tables.py`` and ``tests/test_selection.py``; the en
       setup after idle is shown by ``precharge_after_idle``.
   * - R16
     - The cell's pull-downs are not drawn as mirror images.
     - high
     - The redrawn matched cell of the next step (10.2).
     - Listed in ``signoff/pending``.
   * - R17
     - Row rails are strapped at one edge only and never simulated.
     - high
     - Straps every 8 columns and drawn rail resistance (10.2).
     - Listed in ``signoff/pending``.
   * - R18
     - rwl and wwl couple at minimum spacing, grounded in the emitted loads.
     - medium
     - A static line or spacing and a coupling capacitor (10.2).
     - Listed in ``signoff/pending``.
   * - R19
     - The headline standby names no model set.
     - medium
     - Standby and saving in both model sets (10.2).
     - Listed in ``signoff/pending``.
   * - R20
     - The model's instance counts are not checked against the netlist.
     - low
     - A census test (10.2).
     - Listed in ``signoff/pending``.
   * - R21
     - The bit-failure rate is extrapolated past what 30 samples hold.
     - high
     - Margins in sigma with a 95% bound, and read failure (10.3).
     - Listed in ``signoff/pending``.
   * - R22
     - The flow printed latch borrowing, not each output's margin against
       its bound.
     - low
     - The flow prints every output's slack against its own bounds at both
       library corners, latch openings timed against tco_max alone.
     - ``ctrl_outputs_slow`` and ``ctrl_outputs_fast``, each at least 0 ns.
   * - R23
     - A whole CI run took 4,729 s on 8 cores.
     - medium
     - Faults stay on short benches and nothing is cut from a check; the
       run is recorded.
     - ``runs/ci_time.txt`` (``make record-ci``).
   * - R24
     - The cell is about twice the size a logic-rule 8T cell needs.
     - low
     - Redraw toward 10 um2 (10.2).
     - Listed in ``signoff/pending``.
   * - R25
     - The read after idle found rbl31 below 10% of supply until 0.186 ns
       after the edge, held back by the precharge's delayed turn-on.
     - high
     - The turn-on delay starts from le, so after idle cycles and writes it
       has run out and the precharge turns on with pre_n. park falls one
       gate after en, and pre_n's fall bound is 0.53 ns.
     - ``precharge_after_idle``: the far end of a parked rbl31 at 95% of
       supply before the edge at ss, 0 C and 85 C.
   * - R26
     - On reads that keep a 1 other columns than 31 dipped to ground.
     - medium
     - The read benches measure the dip on every column that holds a 1,
       and le opens through three stages that follow the wordline rather
       than ahead of it.
     - ``read_access`` prints ``dout_dip_v`` and its column, ``rbl_margin``
       the dip at ff; the datasheet gives the worst.
   * - R27
     - rbl_margin never read a 0 right after a discharging read.
     - low
     - rbl_margin reads the far cell's 0 after a read of row 62 that
       discharged rbl31, and the worst read counts.
     - ``rbl_margin`` (``rbl_close_after_read_mv``) and
       ``precharge_after_read`` (rbl31 at 95% or more at the next edge, ss).

6. Review of the second-release plan
====================================

The findings on the plan of the second release are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With a faster wordline, pre_n at its 0.80 ns bound would leave the
       precharge on while the far cell discharges.
     - high
     - pre_n at the columns is the controller's pre_n ORed with the read
       root in ``clkgate``, so precharge turns off one gate after the read
       enable, ahead of the enable tree.
     - ``precharge_off_slow`` (ss), ``precharge_off_fast`` (ff) and
       ``read_slice_precharge_off`` at every corner.
   * - P2
     - A retention row on the whole macro cannot be met by the array alone.
     - high
     - The row is on the array (10.3).
     - Listed in ``signoff/pending``.
   * - P3
     - Parking rbl at vssc turns on every sense inverter.
     - medium
     - rbl stays parked at vss (10.3).
     - Listed in ``signoff/pending``.
   * - P4
     - A short retention transient never reaches the retention level.
     - medium
     - The retention bench starts from the settled operating point (10.3).
     - Listed in ``signoff/pending``.
