# Nectile

Nectile is a 2-kbit synchronous SRAM macro of 64 rows by 32 columns on
SKY130, made for the flow tables of a switch chip. A row holds one 32-bit
word, so every access is a whole word and there is no column multiplexer.
The macro runs at 200 MHz from 1.62 to 1.98 V over 0 to 85 C. Its main figure
is standby leakage at the fast corner (ff, 1.98 V, 85 C).

The bitcell is an 8T cell with a two-device read stack on a single-ended read
bitline. The read stack and the storage NMOS (pull-downs and write access) are
each nfet_01v8_lvt or nfet_01v8 in one shared footprint, which gives four
variants (cell8t_rlvt_slvt, cell8t_rlvt_sstd, cell8t_rstd_slvt and
cell8t_rstd_sstd). The build characterises all four in ngspice, and the
selection tool fills the array with the least-leaky variant that its guard
bands predict to meet every row. In standby the read bitlines are parked at
ground, so the read stack has no voltage across it and only the storage
devices and pull-ups leak.

The current pick is **cell8t_rlvt_sstd**: lvt read stack, standard storage
NMOS. The leakage model gives it a standby saving of 82.72% against the
all-lvt macro at ff, 1.98 V, 85 C, 164.5 nA against 952.0 nA with signoff's
combined model set (`runs/leakage_model_ff.txt`, from the CI run of
1cac36d). cell8t_rstd_sstd leaks the same in standby,
and the tie goes to the faster read stack.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports,
timing, controller, operating conditions, limits of use and every figure with
the run that made it. The tables below hold the same figures.

## 1. Block diagram

The macro is built from the blocks below. Every block is an xschem schematic
in `xschem/`, apart from the controller, which is SystemVerilog in `rtl/`.

```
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

 cell array, column 0 on the left, row 63 at the bottom
 +--------------------------------------------+-----------+
 | cell8t_rlvt_sstd                           | column 31 |
 | rows 0 to 59 as loads on the lines, column | real cells|
 | 31 as real cells                           |           |
 +--------------------------------------------+-----------+
 | row 63, columns 0 to 27, real cells        | nectile_  |
 |                                            | tile 4x4  |
 +--------------------------------------------+-----------+
```

The 4 by 4 tile at rows 60 to 63, columns 28 to 31 is drawn in Magic
(`layout/nectile_tile.tcl`) and mixes all four variants, with the chosen one at
the far cell (row 63, column 31). Every macro bench simulates its extracted
netlist in place of those 16 cells, and its extracted per-cell wire
capacitances set the loads of every other row and column.

The controller hands the array a latched read qualifier (read_q) and write
qualifier (write_q). Transistor clock gates at the array edge (clkgate) AND
each with the clk pin and drive the enable branches, le, wen and the columns'
pre_n, so the clock reaches a wordline through no logic of the controller.
Kit buffers carry the controller's outputs to the array: a buf_2 on each bit
of addr_l and din_l and on read_q, write_q and pre_n, and a buf_8 on park.

The blocks are listed in the following table.

| Block | Function |
|---|---|
| cell8t_* | 8T bitcell. A stored 1 discharges rbl. Pull-downs are twice the read stack's width, pull-ups 0.3 um long |
| predec3to8 | Static 3-to-8 predecoder behind a transparent latch on each address bit. The latch holds through an access and opens a delay after the last row group's enables (rwlen_g3, wwlen_g3) fall, so predecoded lines move only after the wordlines have fallen. After idle cycles the address passes straight through. Each output driver (hvt PMOS of 8 um) drives 8 rows and the line's wire |
| rowdrv | One row: two clocked domino NAND2 gates with keepers, one a wordline, each footed by the enable of the row's quarter. The read gate has a 2 um stack and a driver PMOS of 16 um at 0.25 um length, which keeps its standby leakage low |
| clkgate | Clock gates at the array edge. A transistor NAND of clk and read_q roots the read enables, and four branch NORs with hvt PMOS (rwlen_g0 to rwlen_g3) each drive the 16 domino feet of a quarter of the rows. Each branch rises only once a copy of the root delayed by two inverters has arrived, so a new address has settled at the feet, and falls with the root. write_q roots wwlen_g0 to wwlen_g3 in the same way. le is the undelayed read root through three inverters and opens shortly before the far read wordline rises, and wen is the write root through one inverter. The columns' pre_n is the controller's pre_n ORed with the read root, so precharge turns off one gate after the read root, ahead of the wordline |
| coltiming | Shared delays of the precharge turn-on, the park turn-on and the write-driver release, as three buses to the 32 columns. The precharge delay starts from le, so after idle cycles and writes the precharge turns on with pre_n |
| precharge | Precharge of one read bitline by an hvt PMOS of 3/0.15 um, and the NMOS that parks it at ground. A 1.5 um hvt dummy device on rbl, whose gate moves opposite to the precharge gate, takes back the precharge device's channel charge at turn-off. Only the turn-on edges are delayed |
| wrdrv | Cross-coupled write driver with its own data latch. The latch holds the word until the delayed wen falls, after the wordline; the driver stops shortly after and pulls both lines high |
| sense | Ratioed skewed inverter whose trip is set by a pull-up gated by le (trip near 78% of supply at ss, 0 C), a latch transparent while le is high, and the output driver |
| nectile_ctrl | Input latches, read and write qualifiers, precharge and park. read_q is the latched en and not we, write_q the latched en and we, and the din latches take din ANDed with en, so read_q, write_q and din_l read 0 in idle cycles. The address latch takes the pins alone, and addr_l is its output ANDed with en or the latched en. park is the inverse of en or the latched en |
| nectile_tile | Drawn 4 by 4 tile of the four cell variants under ordinary logic rules, signed off in `signoff/tile.toml` |

## 2. Ports and timing

The ports are listed in the following table.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Clock. The rising edge starts an access. It must be stopped low |
| en | input | 1 | Access enable, latched at the rising edge. While en is low, we, addr and din are not taken. Setup 2.0 ns, which covers the precharge of a parked read bitline, whose far end reaches 95% of supply 0.135 ns before the edge at ss, 0 C (precharge block bench, `runs/precharge_corners.txt`) |
| we | input | 1 | Write when high, read when low, latched at the rising edge |
| addr | input | 6 | Row address, latched at the rising edge |
| din | input | 32 | Write data, latched at the rising edge |
| dout | output | 32 | Read data, held through write and idle cycles until the next read |
| vdd, vss | supply | 1 each | 1.62 to 1.98 V |

Every input latch of the controller is transparent while clk is low. The en
latch takes the en pin, the qualifier and din latches take their pins ANDed
with en, and the address latch takes addr alone and is followed by a gate of
en or the latched en. In an idle cycle addr_l, din_l, read_q and write_q therefore read
0, and activity on the pins moves neither the predecoders nor the write
drivers' latches. The benches change addr, we and din 0.3 ns after each
rising edge, so a hold time of 0.3 ns and a setup time of 4.7 ns are what has
been simulated. The read bitline has no keeper, so the macro is specified at
200 MHz only.

After idle cycles every rbl is parked at ground. en is raised 2.0 ns before
the edge where a read follows an idle cycle. pre_n and park take en from the
pin and fall within their bounds after it, and the precharge turn-on delay
starts from le, which stays low through idle cycles and writes, so the
precharge turns on with pre_n. With pre_n at half supply 0.87 ns after en,
the far end of a parked rbl reaches 95% of supply 0.135 ns before the edge at
ss, 0 C and 0.225 ns before it at 85 C, and rbl starts a read at most 10.0 mV
above supply, at ff, 1.98 V, 85 C (`runs/precharge_corners.txt`). In a read
the columns' pre_n rises one gate after the read root, so the precharge is
off before the far read wordline rises.

The setup of en also covers the address, which leaves 0 only once en rises.
After idle cycles addr_l follows en through one gate, within 0.85 ns of en
(ten_max in `flow/constraint.sdc`), and the predecoders' input latches are
open, so the address passes them without waiting. The last predecoded line
settled 0.43994 ns before the read enable reached the domino feet at ss in
the CI run (idle_pins_setup, `runs/ci_figures.md`). The enables wait for a
delayed copy of the clock gate's root before they rise, so that the address
of an access that follows another, which leaves the controller's latch only
at the clock fall, has also settled (`runs/read_path_design.txt`).

clk and en must be low from power-up. With clk low the clock gates hold every
enable, le and wen low. Every controller output is known at the end of the
first low phase, with we, addr and din still unknown (`runs/ctrl_reset.txt`).
There is no reset input.

The sense latch opens with le, shortly before the far read wordline rises, and
passes the precharged bitline as a 0 until the cell has pulled it below the
trip point. A read of 1 where dout already holds 1 can therefore dip. The
read_access bench measures the dip at ss on every column that holds a 1 and
gives the deepest with its column (dout_dip_v, dout_dip_column), and the
rbl_margin bench gives it at ff. In the CI run, with every controller output
at its flow bound, the deepest dip at ss was on dout29, to 0.560 V for
137 ps below half supply at 0 C and to 0.652 V for 127 ps at 85 C, and dout31
stayed above 90% of supply, so the read of a 1 after a 1 took no longer than
the first read. At ff dout30 fell only to 1.85 V (logs of that run,
`runs/ci_time.txt`). The output hold time is the earliest dout change after
the edge, 0.70288 ns at ff in the CI run (`runs/ci_figures.md`), and 0.5 ns
is guaranteed.

## 3. Results

Every transistor figure below comes from the schematic with the drawn tile
extracted in place (rows 60 to 63, columns 28 to 31), and with the other rows
and columns loaded by the tile's extracted wire capacitance and estimated
gate and junction loads. Each figure names the file in `runs/` that holds
its run. The figures of both row tables come from one whole CI run on a
fresh clone of commit 1cac36d, the current design, whose figure table is
copied in `runs/ci_figures.md`. It took 2395 s on 8 cores, 2315 s of it in
signoff, and each checkerboard run took 545 to 692 s there
(`runs/ci_time.txt`), against 4729 s for the first release. Figures that only
the logs of that run hold are cited as `runs/ci_time.txt`. That run
co-simulated the controller with every output at its flow bound and took
the kit cells from their extracted layouts.

That run ended in SIGNOFF FAIL. Of the 43 items of its spec check 42 passed,
and the one that failed was supply_current: 3.0854 mA at tt against 2 mA
(1.7386 mA in the first release). The rebuilt sense's ratioed first stage
draws 338 uA a column while le is open on a bitline that stays high, against
39 uA before (`runs/sense_static_current.txt`), and the row now stands in
`signoff/pending` with that cause. The tile's own sign-off ended in SIGNOFF
PASS, and every planted fault was caught, 3 of 3 in the macro's
configuration and 1 of 1 in the tile's (`runs/ci_verdicts.txt`). A second
whole CI run, of 46d822b with that pending entry and no change to the
design, ended in SIGNOFF OPEN with the same 42 of 43 items and exit status 0,
in 2326 s (`runs/ci_time_46d822b.txt`, `runs/ci_verdicts.txt`).

The leakage model adds up cells and periphery blocks simulated at the same
corner with the kit's combined model set.

The rows of the specification are listed in the following table.

| Row | Condition | Limit | Figure | Source | Run |
|---|---|---|---|---|---|
| function_typical | tt, 1.80 V, 27 C, both patterns | 0 errors, 95 bits | 0 errors, 95 bits | extracted tile | `runs/ci_figures.md` |
| function | ss, ff, sf, fs, both patterns | 0 errors, 95 bits | 0 errors, 95 bits at each corner | extracted tile | `runs/ci_figures.md` |
| read_access | ss, 1.62 V, 0 C and 85 C | at most 2.5 ns (stretch 2.0 ns) | 1.6842 ns at 0 C, 1.6642 ns at 85 C, stretch met | extracted tile | `runs/ci_figures.md` |
| write_time | ss, 1.62 V, 0 C | at most 1.5 ns | 0.52784 ns | extracted tile | `runs/ci_figures.md` |
| rbl_margin | ff, 1.98 V, 85 C | at least 300 mV | 416.54 mV (trip 1.576 V, rbl 1.993 V at latch close) | extracted tile | `runs/ci_figures.md` |
| hold_snm | every corner, 1.62 V, 30 samples | at least 200 mV | 469.57 mV at sf, the worst corner | schematic cell | `runs/ci_figures.md` |
| supply_current | tt, 1.80 V, 27 C | at most 2 mA | 3.0854 mA, not met (pending) | extracted tile | `runs/ci_figures.md` |
| leakage_saving | ff, 1.98 V, 85 C | at least 50% (stretch 65%) | 82.72% with every pattern, stretch met | model | `runs/ci_figures.md` |
| model_agreement | ff, 85 C | within 15% | 2.5% | model against extracted tile | `runs/ci_figures.md` |
| ctrl_bench | Icarus, RTL testbench | 0 failures | 0 failures | RTL | `runs/ci_figures.md` |
| ctrl_bench_checks | Icarus, RTL testbench | at least 100 | 960 checks of every output | RTL | `runs/ci_figures.md` |
| ctrl_reset | Icarus, power-up test | 0 unknown outputs | 0 unknown outputs | RTL | `runs/ci_figures.md` |
| ctrl_setup_slow | slow Liberty, 5% derate | at least 0 ns | 0 ns | routed logic | `runs/ci_figures.md` |
| ctrl_hold_slow | slow Liberty, 5% derate | at least 0 ns | 0.1301 ns | routed logic | `runs/ci_figures.md` |
| ctrl_setup_fast | fast Liberty, 5% derate | at least 0 ns | 0 ns | routed logic | `runs/ci_figures.md` |
| ctrl_hold_fast | fast Liberty, 5% derate | at least 0 ns | 0.0053 ns | routed logic | `runs/ci_figures.md` |
| ctrl_route_drc | routed controller | 0 violations | 0 violations | routed logic | `runs/ci_figures.md` |
| ctrl_route_antenna | routed controller | 0 violations | 0 violations | routed logic | `runs/ci_figures.md` |

The trip point and the rbl voltage at latch close of rbl_margin come from its
log in the CI run (`runs/ci_time.txt`). The standby of the chosen macro at
ff, 1.98 V, 85 C, with signoff's combined model set, and its periphery are in
the model's record of the same run (`runs/leakage_model_ff.txt`).

The read of the far cell after idle cycles, split into stages at ss, 0 C,
took 0.601 ns from the clk pin to the enables at the domino feet, 0.280 ns to
the far end of rwl, 0.429 ns for the cell to pull rbl to 75% of supply and
0.374 ns through the sense, 1.684 ns in all. The first release took 2.454 ns:
0.982 ns to the enable tree's output, 0.331 ns of wordline, 0.511 ns of
bitline and 0.629 ns of sense (read_access logs of both CI runs,
`runs/ci_time.txt` and `runs/ci_figures.md` as committed in b3e0eab). The
enables are held back about 0.34 ns at ss so that the address of the next
access has settled at the predecoders (`runs/read_path_design.txt`). The
datasheet gives every stage in section 7.3.

The rows of the project's own are listed in the following table. The
mismatch rows run 30 fixed-seed samples on a short bench of one cell, one
block or one read slice with the extracted line loads.

| Row | Condition | Limit | Figure | Source | Run |
|---|---|---|---|---|---|
| read_access_budget | ss, 1.62 V, 0 C and 85 C | at most 1.8 ns | 1.6842 ns at 0 C, 1.6642 ns at 85 C | extracted tile | `runs/ci_figures.md` |
| read_slice_mismatch | ss, 1.62 V, 0 C and 85 C, 30 samples | mean + 3 sigma at most 2.0 ns | 1.7187 ns at 0 C | schematic slice | `runs/ci_figures.md` |
| read_slice_precharge_off | every corner | at least 0 ps | 306.13 ps at ff | schematic slice | `runs/ci_figures.md` |
| precharge_after_idle | ss, 0 C and 85 C | at most 0 ns | -0.36026 ns at 0 C | extracted tile | `runs/ci_figures.md` |
| precharge_after_read | ss, 0 C and 85 C | at least 95% | 95.973% at 0 C | extracted tile | `runs/ci_figures.md` |
| rbl_start_slow | ss, 0 C and 85 C | at most 20 mV | 7.842 mV at 85 C | extracted tile | `runs/ci_figures.md` |
| rbl_start_fast | ff, 1.98 V, 85 C | at most 20 mV | 10.251 mV | extracted tile | `runs/ci_figures.md` |
| precharge_off_slow | ss, 0 C and 85 C | at least 0 ps | 542.27 ps at 85 C | extracted tile | `runs/ci_figures.md` |
| precharge_off_fast | ff, 1.98 V, 85 C | at least 0 ps | 271.93 ps | extracted tile | `runs/ci_figures.md` |
| sense_trip_mismatch | ff, 1.98 V, 85 C | mean + 3 sigma at most 1689 mV | 1619.4 mV | schematic sense | `runs/ci_figures.md` |
| far_read_mismatch | ss, 1.62 V, 85 C | mean + 3 sigma at most 0.55 ns | 0.50623 ns | chosen cell, extracted loads | `runs/ci_figures.md` |
| write_mismatch | ss, 1.62 V, 0 C | mean + 3 sigma at most 1.5 ns | 0.51535 ns | chosen cell, extracted loads | `runs/ci_figures.md` |
| output_hold | ff, 1.98 V, 85 C | at least 0.5 ns | 0.70288 ns | extracted tile | `runs/ci_figures.md` |
| ctrl_outputs_slow | slow Liberty, 5% derate | at least 0 ns | 0.027 ns | routed logic | `runs/ci_figures.md` |
| ctrl_outputs_fast | fast Liberty, 5% derate | at least 0 ns | 0.0057 ns | routed logic | `runs/ci_figures.md` |
| idle_pins_moved | ff, idle cycles with toggling pins | at most 0 lines | 0 lines | schematic | `runs/ci_figures.md` |
| idle_pins_setup | ss, read after idle, en at 2.0 ns setup | at least 0 ns | 0.43994 ns | schematic | `runs/ci_figures.md` |
| falling_edges_function | ff, 1.98 V, 85 C, 15 cycles | 0 errors | 0 errors | extracted tile | `runs/ci_figures.md` |
| fall_le_to_precharge | ff, 1.98 V, 85 C | at least 0 ps | 409.8 ps | extracted tile | `runs/ci_figures.md` |
| fall_le_to_park | ff, 1.98 V, 85 C | at least 0 ps | 441.4 ps | extracted tile | `runs/ci_figures.md` |
| fall_rwl_to_precharge | ff, 1.98 V, 85 C | at least 100 ps | 115.7 ps | extracted tile | `runs/ci_figures.md` |
| fall_wwl_to_release | ff, 1.98 V, 85 C | at least 200 ps | 380.1 ps | extracted tile | `runs/ci_figures.md` |
| fall_wl_to_predecode | ff, 1.98 V, 85 C | at least 200 ps | 252.6 ps | extracted tile | `runs/ci_figures.md` |

Where a row runs at more than one corner or temperature, the figure is the
worst, at the condition given.

The controller's constraints (`flow/constraint.sdc`) hold each output to a
latest change after the clock edge or after en at its setup time, and to an
earliest change after either clock edge. addr_l also has a latest change of
0.85 ns after en (ten_max), which holds the address gate after idle cycles.
The bounds are listed in the following table.

| Output | Latest, rise | Latest, fall | Earliest, rise | Earliest, fall |
|---|---|---|---|---|
| addr_l | 1.98 ns | 1.90 ns | 0.10 ns | 0.10 ns |
| read_q | 1.45 ns | 1.17 ns | 0.41 ns | 0.33 ns |
| write_q | 1.47 ns | 1.17 ns | 0.41 ns | 0.33 ns |
| pre_n | 0.66 ns | 0.53 ns | 0.14 ns | 0.10 ns |
| park | 1.76 ns | 0.47 ns | 0.41 ns | 0.10 ns |
| din_l | 1.66 ns | 1.48 ns | 0.41 ns | 0.33 ns |

The flow times the routed controller at the kit's slow and fast Liberty, and
times the latch openings a second time with every input settled at the
rising edge, against the latest bound alone. Every output meets its bounds.
The least slack is 0.027 ns at the slow Liberty (the opening of addr_l) and
0.0057 ns at the fast one (the earliest fall of din_l), and the worst hold
slack is 0.1301 ns and 0.0053 ns. The run took 120 s of wall time and
124.57 s of user CPU with two cores (`runs/ctrl_flow.txt`, with every check
and edge in `runs/ctrl_output_slack.txt`). The datasheet gives the slack of
each output in section 5.2.

Every macro bench gives each controller output its bound, the latest at tt,
ss, sf and fs and the earliest at ff, and never less than tlogic, one gate's
delay at the corner. With the bounds and the predecoder's former input delay
stage, the read after idle missed its setup at ss (idle_pins_setup
-0.445 ns, `runs/idle_pins.txt`). The predecoder's input latch takes that
delay off the address path after idle cycles.

Four faults are planted, each a patch that the sign-off applies to a copy.
In the CI run (`runs/ci_time.txt`) diode_pulldown failed hold_snm
(38.26 mV at ff), short_pullup failed leakage_saving (-705.81%),
tile_swapped_lvt in `signoff/tile.toml` failed the tile's LVS, and
read_q_without_en failed ctrl_bench (26 failures).

The falling_edges bench times the intervals after each clock fall on a
15-cycle sequence with a 20 ps step, and its six rows above judge them at ff
(datasheet, section 7.4).

The drawn tile is listed in the following table (`runs/tile_checks.txt`,
which holds the layout log's areas, the extracted loads, DRC and LVS by
`signoff run signoff/tile.toml --only drawn`, and the tile_bitline run).

| Figure | Value |
|---|---|
| Cell footprint | 3.890 um by 3.645 um (14.18 um2) |
| Tile area | 253.39 um2, 15.84 um2 a bit (bounding box of the GDS, 16.870 um by 15.020 um); the layout script's outline is 250.23 um2, 15.64 um2 a bit |
| DRC | 0 errors (the kit's KLayout deck and Magic's full rules) |
| LVS | match |
| Extracted wire a cell (fF) | rbl 0.725, wbl 0.729, wblb 0.698, rwl 1.319, wwl 1.237; rbl to rbl 0 |

![The 4 by 4 tile](doc/tile_layout.png)

Rows not met and parts not built yet are listed in `signoff/pending`, with
their reasons and best figures. When this file was written it held
supply_current (3.0854 mA at tt), crossing_wire_corners (the wire corners do
not move the plain wire ladders and tile capacitances), and the parts of the
later steps of the second release: the matched cell with its storage rail,
row rail straps, wordline spacing, the leakage model in both model sets and
its census, the bit-failure bound, the cell's area and the retention mode.

## 4. Build and test

The build needs the tools of the machine image: ngspice 45, xschem, Icarus
Verilog, Magic, Python 3.11 with venv, GNU make and the SKY130 PDK at
`$PDK_ROOT`, and the OpenROAD flow scripts at `$FLOW_HOME` for the
controller's flow. signoff runs netgen and KLayout for the tile's checks.
Two commands set everything up on a fresh machine:

```
make        # Python environment, netlists, controller, tables, selection, tile layout and extraction, macro netlist
make test   # the tests of the project's own measurement, selection, stimulus, constraint and flow-report code
```

`make` prints the selection table, which is kept in `build/selection.log`.
`make ctrl-bench`, `make ctrl-reset` and `make ctrl-flow` run the
controller's testbench, power-up test and flow on their own.

The macro is signed off by `signoff`, a command of the machine image that the
project needs and does not contain. `make check` runs the build, the tests,
`signoff run signoff/tile.toml` and `signoff run signoff/nectile.toml`. Only
SIGNOFF PASS on the last line of a run is signed off. SIGNOFF OPEN means that
every item that failed is listed in `signoff/pending`. `.ci/run` runs the same
steps in CI.

Runs too long for CI are make targets whose output is kept in `runs/`:

| Target | Run |
|---|---|
| `make record BENCH=name CORNER=corner RUNS=n` | One bench at one corner, with its command, commit and wall time |
| `make record-checkerboard` | Both checkerboard patterns at tt, timed against the 45-minute limit |
| `make fault-predecoder` | The checkerboard at tt on a copy with two predecoder outputs swapped |
| `make record-ci` | `.ci/run` on a fresh clone of the committed HEAD with an empty HOME, timed by phase, into `runs/ci_time.txt` |
| `make crossings` | Every block bench, the controller's co-simulation bench and the cell read, write and hold benches at the crossed corners of `benches/crossings.toml`, one file a corner |
| `make mismatch` | The three mismatch benches over 30 samples at their rows' conditions, one file a bench |
| `make record-model` | The leakage model bench at ff, once, into `runs/leakage_model_ff.txt` with its standby tables, margins and figures |
| `make record-liberty` | The leakage of sky130_fd_sc_hd__buf_2 in ngspice against the kit's Liberty, into `runs/kit_leakage_liberty.txt` |
| `make record-ctrl` | The controller's testbench, power-up test and flow, into `runs/ctrl_bench.txt`, `runs/ctrl_reset.txt` and `runs/ctrl_flow.txt` |
| `make fault-ctrl` | The controller's testbench on a copy with read_q_without_en applied, into `runs/fault_ctrl_bench.txt` |
| `make plots` | The datasheet's plots in `doc/plots/` and `doc/tile_layout.png`, with records `runs/plots.txt` and `runs/plots_*.txt`. The leakage plot is drawn from `runs/leakage_model_ff.txt` |

## 5. Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `rtl/` | Controller and its co-simulation wrapper |
| `tb/` | Controller testbench, its reference model and the power-up test |
| `flow/` | Constraints, settings and scripts of the controller's OpenROAD flow |
| `layout/` | Magic script of the cell footprint and the 4 by 4 tile, and the plot of the tile |
| `nectile/` | Tables, selection, macro emission, leakage model, stimuli and measurement code |
| `benches/` | ngspice decks of the macro benches, block benches and tables |
| `signoff/` | Sign-off configuration, locked limits and pending items |
| `tests/` | pytest tests, test cases and planted faults |
| `runs/` | Recorded runs |
| `doc/` | Datasheet, its plots and their script (`doc/plots/`), design review results and design failures |
