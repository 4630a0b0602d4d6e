=======================
Nectile design failures
=======================

1. Blocks
=========

Each failure met while the blocks were designed is listed with its cause and
its fix.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Block
     - Failure
     - Cause
     - Fix
   * - sense
     - A skewed inverter with a diode foot had the right DC trip point
       (1.24 V at ss, 1.51 V at ff) but kept dout at 1 on a read of 0 at ss.
     - At ss and 0 C the PMOS threshold is near 0.95 V, so a PMOS gated by
       rbl cannot switch near 75% of a 1.62 V supply, and the pull-down had to
       be made so weak that it carried about 0.5 uA.
     - A ratioed first stage: a pull-up switched on by le works against an
       NMOS gated by rbl, and a small PMOS gated by rbl holds the node while
       le is low. It draws a static current during a read of 0 (39 uA a
       column at tt).
   * - sense
     - The trip point is 72% of supply at ss, short of the 75% aimed at.
     - The trip fraction of the ratioed stage rises about 4.5 points from ss
       to ff, and ff must stay at or below 1.55 V.
     - Kept at 72% at ss and 1.51 V at ff. The read access bench judges the
       effect on timing.
   * - wrdrv
     - Standby leakage of 57 nA at ff.
     - The PMOS that drives the hold node (1.0/0.15 um) is off with the
       supply across it in standby.
     - Drawn as 1.5/0.25 um, which leaks 0.7 nA.
   * - wrdrv
     - Write time of 1.01 ns at ss.
     - The drivers turned on 480 ps after wen because a 0.42 um NMOS drove
       about 10 fF.
     - NMOS widened to 1.5 um and the drive-select PMOS to 2.0/0.25 um,
       giving 0.77 ns.
   * - precharge
     - Turn-off of 358 ps at ss, too slow against the wordline rise.
     - The gate driver was too small.
     - A 3 um PMOS and a 1 um NMOS on the gate, giving 220 ps.
   * - sense
     - A short transient gave 4.5 nA of standby leakage at ff.
     - Floating nodes in the latch stacks couple above the supply and take
       microseconds to discharge.
     - Leakage is taken from a 5 us run, once for each held value.
   * - rowdrv
     - Enable to far-end rwl took 394 ps at ss against a budget of 350 ps.
     - Driver PMOS too small and the enable at the bottom of the stack.
     - Larger driver PMOS, the enable device moved to the top of the stack,
       and a wider stack, giving 305 ps.
   * - predec3to8
     - 2.4 ns at ss against 0.84 ns at ff from address to predecoded line.
     - One delay chain with a complement inverter and an L of 0.25 um decode
       spread too far over corners.
     - Matched true and complement rails, and hvt PMOS in the fast stages,
       giving 1.49 ns at ss and 0.86 ns at ff.
   * - rowdrv
     - A short transient gave 79 nA of standby leakage.
     - Stack nodes were still charging.
     - Leakage is taken from an operating point with the enables low, a
       state that has no bistable node.

2. Integration
==============

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Part
     - Failure
     - Cause
     - Fix
   * - controller wrapper
     - With a 41-bit input and a 44-bit output port the co-simulated outputs
       were wrong, and a 33-bit pass-through gave zeros.
     - The Icarus bridge of ngspice-45 passes nothing through a port wider
       than 32 bits.
     - The wrapper has four ports of at most 32 bits. The node lists are
       unchanged, since they fill the ports in declaration order.
   * - macro benches
     - A read access run did not reach its first time step in 15 minutes,
       and a 40 ns piece of the checkerboard took 230 s of transient at tt.
     - Without a maximum step the transient step of 5 ps capped the internal
       step, and the default sparse solver was slow on the macro's matrix.
     - Every macro bench gives its maximum step (50 ps for the access
       benches, 200 ps for the checkerboard) and uses KLU. The checkerboard,
       which judges logic levels, also relaxes reltol to 3e-3 and sets
       bypass, which brought the same piece to 64 s.
   * - write_time, read_access
     - Both benches stopped on their first measurement.
     - The half-supply level was taken from v(vdd), which the benches did
       not save.
     - vdd is the first node of the saved list of every macro bench.
   * - read_access
     - At tt and 85 C the read of a 1 gave no dout edge, so the access time
       could not be measured.
     - The sense latches come up in an arbitrary state. At 85 C the initial
       solution put dout31 at 1, so the read of a 1 did not move it.
     - The bench reads row 62, which stores 0 in column 31, two idle cycles
       before the timed reads.
   * - checkerboard
     - The judging script found no samples after 358 ns of a 713 ns run at
       tt, and both patterns stopped with an error.
     - With option interp, ngspice 45 writes only as many interpolated points
       as the run took time steps, then the last point. A small RC deck shows
       the same (126 ns of 713 ns written).
     - The bench writes the computed time points. The judging script already
       interpolates between them.
   * - benches
     - A node named le cannot be used in an ngspice expression, because le
       is an operator there.
     - ngspice's expression parser.
     - The sense enable net of the macro is named sense_le.
   * - selection
     - With two discharging neighbours at the plan's 0.07 V each the bitline
       margin was predicted below 0.30 V for every variant.
     - The 0.07 V budget was for an unshielded neighbour. The layout puts a
       static line on each side of every rbl.
     - The coupling estimate is 1.0 fF a neighbour across the shield, and the
       selection counts two neighbours at that estimate.
   * - column periphery
     - Each precharge and write driver carried its own delay chain for the
       delayed edge, 34 transistors a column, and the park device turned on
       undelayed at the clock fall while le could still be high.
     - The delays were drawn inside the column cells before the park race
       was found.
     - One shared column timing block makes the delayed precharge, park and
       write-driver release buses for all 32 columns. Park now turns on
       295 ps after park rises at ff and 622 ps at ss (precharge block bench).
   * - coltiming
     - The checkerboard showed the precharge turning on 56 ps before the far
       end of the read wordline was low at ff (93 ps at ss), against the
       rule of 100 ps after it. The write drivers released 139 ps after the
       write wordline was low at ff, against 200 ps.
     - The delays were sized against the wordline enable, not against the
       far end of a wordline, which falls through its driver and RC line.
     - Two more stages in each chain. The precharge chain gains 198 ps at ff
       (stages of L = 0.4 um), the write-driver release 131 ps. Precharge of
       a parked bitline from ground now takes 1.88 ns at ss from pre_n, inside
       the 2.0 ns en setup.
   * - wrdrv
     - After the longer release delay, the checkerboard at ss (1.62 V, 0 C)
       wrote the previous word into 19 of the 32 rows that take a 0 in
       column 31 (21 data errors with pattern 0, 2 with pattern 1). The run
       also counted one dout edge in the first idle cycle.
     - The data latch was transparent only while the release signal hold was
       low. hold falls 1.7 ns after wen at ss, through the release chain and
       a NOR with two series 0.25 um PMOS, which left the latch about 0.3 ns
       before the next write's wen rose. The dout edge came from a sense
       latch that the operating point left near its midpoint.
     - The latch now opens when wen_dly falls, about 0.6 ns before hold at
       ss, through a local inverter; its input and output devices are wider
       (W = 1.0 um PMOS, 0.84 um NMOS). The wrdrv block bench prints
       latch_margin, the time left between the new data and the next wen
       rise: 0.86 ns at ss, 0 C (it was not measured before). The benches
       start every sense latch with dout low.
   * - checkerboard judge
     - With two predecoder outputs swapped, the judge stopped with an error
       instead of counting errors, so the recorded fault run gave no figure.
     - An interval that no cycle could give raised an error, and every read
       before an idle cycle addresses row 63, whose wordline the fault moved.
     - An interval is left out, and printed as not measured, only when cycles
       were skipped for wordline misses, which are counted as errors. The
       same waveforms then gave 119 and 118 errors
       (``runs/fault_predecoder.txt``).
   * - sense bench
     - The sense block bench stopped with "too few parameters for
       subcircuit precharge" and gave no figure.
     - It still used the precharge ports from before the shared column
       timing block, and no configuration ran it, so nothing failed.
     - The bench instances coltiming and the new precharge ports.
       ``make crossings`` runs it at the crossed corners.
   * - tile layout
     - Magic's full rules flagged the read wordline's poly contact 0.195 um
       from the substrate-tap strip, where 0.235 um is needed.
     - The tap strip ran the full height of the rail.
     - The strip was narrowed to the contact's height and centred on the vss
       rail, which rows drawn upside down share.
   * - macro benches
     - With the extracted tile in the macro, the 16 tile cells started half
       way between 0 and 1 (0.65 V on every cell that was not preloaded).
     - The preload named the cells as ``xcell_rR_cC``, which now sit inside
       ``xtile``, and ngspice ignores an ``.ic`` on a missing node without
       a message.
     - The stimulus and the write bench name cell nodes through
       ``emit.cell_node``, which gives ``xtile.xcell_rR_cC`` inside the
       tile, and every tile cell is preloaded. A test counts the preloads
       inside and outside the tile.
   * - read bitline
     - The far cell's read misses the 0.55 ns bitline stage of the read
       budget at ss, 1.62 V, 85 C. As first drawn it took 0.596 ns in the
       read_access bench and 0.629 ns mean plus 3 sigma over mismatch. With
       estimated loads it was 0.43 ns and 0.504 ns.
     - The drawn rbl carried 0.79 fF of wire a cell against the 0.51 fF
       estimate (0.15 fF/um over 3.4 um), mostly side coupling on metal2 to
       the static line 0.28 um away.
     - rbl is drawn at minimum width midway between the neighbouring wblb
       and its own wbl, which gives 0.725 fF a cell, 0.574 ns in the
       read_access bench and 0.606 ns over mismatch. The row is still
       missed after three attempts (``runs/far_read_attempts.txt``) and is
       listed in ``signoff/pending``. The read stack stays at minimum width,
       and read access is met (2.063 ns at ss, 0 C).
   * - read bitline
     - With rbl on metal3 above the write bitlines, a discharging neighbour
       pulled a high rbl down by 263 mV at ff, and the bitline margin fell
       to 262 mV against 300 mV.
     - metal3 has no static line beside rbl, so the extraction gave 0.071 fF
       a cell of rbl to rbl coupling.
     - Not taken. rbl stays on metal2 between static lines.
   * - predec3to8
     - At ff, 1.98 V, 0 C (a crossed corner, outside CI) the block bench
       shows the first predecoded line moving 137 ps after the wordline is
       low, against the rule of at least 200 ps (229 ps at ff, 85 C).
     - The long-channel input delay stage speeds up more at cold, high
       supply than the wordline's falling path does.
     - The input latch that replaced the delay stage (nectile_ctrl entries
       below) opens from the enables, so it tracks the wordline's falling
       path: 204.9 ps in the block bench (``runs/crossings_predec3to8.txt``)
       and 207.8 ps in the macro (``runs/falling_edges.txt``) at that
       corner. The bench's 1.5 ns limit on the address-to-line delay was
       dropped with the delay stage, because that delay now includes the
       wait for the latch to open; the lines are judged by settling before
       the next enable rises.
   * - leakage model
     - The agreement transient stopped before its first step with an
       ``.ic`` syntax error on the test tile's storage nodes.
     - The preload names tile cells as ``xtile.xcell_rR_cC.q``, but the
       tile's extracted netlist is flat, so its nodes are
       ``xcell_rR_cC_q`` inside ``xtile``.
     - The model renames the tile's preload nodes to the flattened names
       before the run.
   * - nectile_ctrl
     - The stock flow did not close its timing: after the clock tree the
       worst setup slack was -1.634 ns and the worst hold slack -0.843 ns
       over both corners, and a later routing run went past 10 minutes on
       two cores without finishing.
     - The tree builder split the 42 clock sinks into a root and four
       leaves, near 1 ns of latency at the slow corner, and put the enable
       gates behind it. en reached its 40 loads unbuffered, because the
       port buffers were switched off. The first run also stopped in timing
       repair after the tree with ODB-0445. On the 57 um die the detailed
       router was still clearing violations after 6 minutes.
     - One clkbuf_16 is placed on the latch gates before the tree step,
       which then leaves the clock alone, and the enables are clk ANDed with
       one latched access type. Inputs get port buffers. The die is 90 um
       square with a 70 um core. The flow closes in about 2 minutes on two
       cores with no violation (``runs/ctrl_flow.txt``).
   * - nectile_ctrl
     - The co-simulation gave each output the latest bound of the slow
       corner at every corner, so at ff addr_l and din_l moved about 0.7 ns
       after the enables, which eased the checkerboard's falling-edge race
       checks.
     - One delay a corner, taken from the slow corner alone.
     - The earliest bound (never less than tlogic) is used at the fast
       process corners and the latest at the others.
   * - nectile_ctrl
     - A read after idle cycles with en raised at its 2.0 ns setup time has
       its predecoded lines settled 1.284 ns after the clock edge at ss,
       0.445 ns after the enable reaches the domino feet
       (``runs/idle_pins.txt``). With the 1.20 ns bound of the first flow
       constraints the miss was 0.135 ns.
     - Behind a late en the address crosses en's 40-load buffer tree, a
       gate and a kit latch, 1.53 ns at the slow Liberty corner with the 5%
       derate in the routed controller, and then the predecoder's 1.5 ns
       input delay stage. The latch alone takes 0.75 ns from D at that
       corner, so no controller structure that latches behind en reaches
       the few hundred picoseconds that the read after idle needs.
     - The predecoder's delay moved from its address path to the opening of
       an input latch. A NOR of the last row group's enables, three
       long-channel inverters and a driver open a transparent latch on each
       address bit a delay after the enables fall, so the address waits for
       the wordlines only after an access and passes straight through after
       idle cycles. The macro benches now give every output its bound, and
       the margin is 0.462 ns at ss (``runs/idle_pins.txt``). A controller
       that held the address inverted in its latch cut en to addr_l to about
       1.02 ns, but its flow did not close setup (-0.111 ns at best) and it
       was not taken (``runs/ctrl_inverted_latch.txt``).
   * - nectile_ctrl
     - The checkerboard at ss (pattern 0) reads row 0 for row 63 after an
       idle cycle: rwl0 rises to 1.65 V and bit 31 reads 1
       (``runs/checkerboard_ss_ctrl.txt``).
     - The same late address as in the read after idle: addr_l at its
       1.60 ns bound from en and the predecoder's delay stage settle after
       the enable reaches the domino feet.
     - Fixed with the read after idle above, by the predecoder's input
       latch.
   * - checkerboard
     - CI on another machine ran every checkerboard run into the bench's
       45-minute time-out, five runs side by side, and the sign-off failed
       after 5455 s. Here one run took over 1700 s alone.
     - The controller's XSPICE bridges make ngspice cut trtol from 7 to 1
       for the whole macro, so the 713 ns sequence took about twice the
       steps of an analog deck, each step with about 4,400 MOS instances.
     - The deck sets xtrtol back to 7, node and charge tolerances of 0.1 mV
       and 1 pC and a 500 ps longest step: 956 s at tt with every corner
       and pattern still passing (``runs/checkerboard_solver.txt``,
       ``runs/checkerboard_corners.txt``). The time-out is 75 minutes, and
       the Makefile keeps 2 GiB back, so 24 GiB runs five macro runs at once.
   * - leakage model
     - The build stopped in the periphery leakage run once the access
       latches were gated by en: the controller used
       sky130_fd_sc_hd__and2_0, which the bench's netlist did not hold.
     - The kit cells of the synthesised controller are listed by hand in
       the model, the Makefile and the sign-off configuration, and yosys
       mapped the new RTL to and2_0, lpflow_isobufsrc_1 and mux2i_1 in
       place of and3_1, o21ai_0 and nor3_1.
     - The three lists name the new cells. A change of the RTL that maps to
       another kit cell still stops the build with the cell's name.
   * - checkerboard
     - Every falling-edge interval that the checkerboard printed was negative
       at every corner once the extracted tile was in the macro, down to
       -489.9 ps from a wordline low to a predecoded line change at tt.
     - The 500 ps longest step of the checkerboard's solver settings. After
       a clock fall the steps grow to 137, 273 and 500 ps, so a 175 ps
       wordline fall was drawn over one or two steps, and the interpolated
       crossings were off by hundreds of picoseconds. The same deck with a
       100 ps step gave +359 ps for the same interval.
     - The intervals moved to the falling_edges bench, a 15-cycle sequence
       with a 20 ps step and rows at ff (``runs/falling_edges.txt``). The
       checkerboard judges function only.
   * - coltiming
     - On the resolved falling edges, precharge turned on 62.7 ps after the
       far end of rwl fell to 10% of supply at ff, against the 100 ps rule.
     - The extracted rwl carries 64 fF against the 40 fF estimate, so it
       falls later than the precharge delay had been sized for.
     - The turn-on devices of the precharge delay's third and fourth stages
       are 0.6 um long (``runs/coltiming_delays.txt``), and the interval is
       132.9 ps at ff (``runs/falling_edges.txt``).
   * - coltiming
     - The checkerboard at ss stopped with no precharge turn-on in the read
       that follows the last write (cycle 66).
     - Longer stages in the precharge delay slowed its re-arming edge as
       well. With pre_n at its 0.95 ns bound at ss, pre_dly had not risen by
       the clock fall, so precharge turned on with pre_n, undelayed.
     - Each stage's re-arming device is 0.15 um long and only the turn-on
       devices are long: 0.84 ns to re-arm at ss against 1.64 ns, and 0.53 ns
       to turn on at ff (``runs/coltiming_delays.txt``). pre_n's bound went
       from 0.95 ns to 0.80 ns (``runs/ctrl_flow.txt``) and pre_n leaves
       through a buf_16, so that precharge turns on earlier in the low phase
       at ss.
   * - read_access
     - With every controller output at its flow bound, the read took
       2.528 ns at ss, 0 C, over the 2.5 ns limit
       (``runs/read_access_ctrl.txt``).
     - rwlen's 0.60 ns bound against one gate's delay (0.20 ns), and the
       enable tree, the longest stage of the read.
     - The enable trees are a buf_8 into four buf_16 branches, in place of
       a buf_4 and four buf_8, and pre_n leaves through a buf_16: 2.454 ns
       (``runs/read_access_ctrl.txt``).
   * - leakage model
     - model_agreement rose from 0.22% to 4.81% once the access latches
       were gated by en.
     - The netlist model still placed the predecoders, the write drivers and
       the controller's output buffers at the last cycle's address and data.
       With en low the controller holds addr_l and din_l at 0.
     - The model takes address 0 and data 0 for them: 2.08%
       (``runs/leakage_model_ff.txt``). The rest of
       the difference has not been analysed.
   * - checkerboard judge
     - With every controller output at its bound, the judge stopped at ss on
       a read followed by an idle cycle: park turned on after the idle
       cycle's rising edge, so the park interval found no edge before it.
     - park's 1.50 ns bound and the park delay at ss, 0 C.
     - The judge looks for park's turn-on until the idle cycle's clock fall,
       because nothing uses rbl in that cycle. le still falls first.

3. Read path of the second release
==================================

The failures met while the read path was rebuilt are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Part
     - Failure
     - Cause
     - Fix
   * - predecoder
     - With the clock gates at the array edge the domino feet rose 0.18 ns
       after the edge at ss, and the read after idle found its predecoded
       lines settling 0.38 ns after the edge: idle_pins_setup at -0.201 ns
       (a run of the first cut, not kept),
       so the row left armed by address 0 would fire.
     - The address reached the predecoders through the controller's
       en-gated latch (1.58 ns bound from en) and then 0.68 ns of
       predecoder with hvt output drivers on 79 fF lines.
     - The controller gates its address after the latch, so after idle it
       follows en by one gate, and the predecoder's input inverters,
       buffers and output drivers were enlarged. The address change made in
       the previous high phase still waits for the latch opening at the
       clock fall, whose routed bound grew to 1.98 ns with the gate behind
       it: idle_pins_setup was 0.106 ns at ss (``runs/read_path_design.txt``).
   * - controller flow
     - Moving the address gate after the latch left pre_n and park 0.28 ns
       over their bounds, and the latch openings 0.46 ns over.
     - en's port buffer took the address gate as well, and repair rebuilt
       the trees differently with each set of bounds.
     - The latch-gate buffer of ``flow/pre_resize.tcl`` now takes only the
       32 din gates, and every bound holds the routed figure with 0.03 to
       0.1 ns to spare (``runs/ctrl_flow.txt``).
   * - coltiming
     - With the precharge delay started from le the block leaked 247 nA at
       ff, 1.98 V, 85 C.
     - le is low in standby where pre_n was high, which left the chain's
       0.15 um output and re-arm PMOS off with the supply across them.
     - hvt re-arm PMOS and a 0.25 um output PMOS: 0.40 nA
       (``runs/coltiming_corners.txt``).
   * - precharge
     - No size of the precharge device both kept rbl within 20 mV of supply
       at ff and lifted a parked rbl to 95% before the edge at ss.
     - The channel and overlap charge of a device large enough for the
       precharge after idle lifts rbl by 50 to 90 mV as it turns off.
     - An hvt 3/0.15 um device with a 1.5 um hvt dummy on rbl whose gate
       moves the other way, which takes the charge back: 5.6 to 10.0 mV
       (``runs/precharge_corners.txt``).
   * - clkgate
     - The checkerboard at ss gave no errors, but in every access after
       another the predecoded lines left their rails 0.21 to 0.35 ns after
       the next rising edge, while the enables reached the domino feet
       0.26 ns after it, so the old row's domino could start to evaluate.
     - The address of the next access waits for the controller's latch to
       open at the clock fall (a 1.98 ns bound with the gate behind it) and
       then crosses the predecoder. The old enable tree had hidden this
       behind 0.98 ns of clock to feet.
     - The branches of both enable trees are NORs of the root and a copy
       delayed by two inverters, so the enables rise about 0.34 ns later at
       ss and still fall with the root. le and the precharge turn-off keep
       the undelayed root. idle_pins_setup went from 0.106 to 0.440 ns, and
       the read slice to 1.653 ns at ss, 0 C (``runs/read_path_design.txt``).
   * - checkerboard judge
     - With the enables' rise held back the judge stopped at ss: no access
       gave a wordline-to-predecode interval.
     - The judge looked for the first predecoded line change only up to the
       next rising edge, and the next address now settles just after it,
       before the enables reach the feet.
     - The search runs on to the next clock fall. Both patterns then judge
       0 errors of 95 bits at ss (``runs/read_path_design.txt``).
   * - coltiming
     - With the enables' rise held back rbl31 was at 92.2% of supply at the
       edge of the read that follows a discharging read at ss, 0 C, against
       95%.
     - The heavier read root let le, and the precharge delay started from
       it, fall later after the clock fall.
     - The two long delay devices went from 0.45 to 0.38 um: 95.97% at ss,
       0 C, and the far rwl low 115.7 ps before the precharge turns on at
       ff against the 100 ps rule (``runs/read_path_design.txt``).
   * - sense
     - The supply current at tt, alternating reads and writes, rose from
       1.7386 mA to 3.0854 mA against the 2 mA limit in the CI run of
       1cac36d (``runs/ci_figures.md``).
     - The faster sense's ratioed first stage (3.0/0.2 um pull-up switched
       by le against a 1.71/0.18 um NMOS gated by rbl) draws 338 uA a column
       while le is open on a bitline that stays high, against 39 uA before
       (``runs/sense_static_current.txt``). The block bench timed the stage
       but did not measure this current.
     - Not fixed yet. Scaling the stage down by 3 gives 122 uA, still about
       2.1 mA by estimate. The row stands in ``signoff/pending`` until the
       first stage is resized for current or made to draw none.
