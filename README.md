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
NMOS, with a predicted standby saving of 77.1% against the all-lvt macro at
ff, 1.98 V, 85 C (selection table in the build log, `build/selection.log`).
cell8t_rstd_sstd leaks the same in standby, and the tie goes to the faster
read stack.

## 1. Block diagram

The macro is built from the blocks below. Every block is an xschem schematic
in `xschem/`, apart from the controller, which is SystemVerilog in `rtl/`.

```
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
```

The blocks are listed in the following table.

| Block | Function |
|---|---|
| cell8t_* | 8T bitcell. A stored 1 discharges rbl. Pull-downs are twice the read stack's width, pull-ups 0.3 um long |
| predec3to8 | Static 3-to-8 predecoder behind an input delay stage, so predecoded lines move only after the wordlines have fallen |
| rowdrv | One row: two clocked domino NAND2 gates with keepers, one a wordline |
| coltiming | Shared delays of the precharge turn-on, the park turn-on and the write-driver release, as three buses to the 32 columns |
| precharge | PMOS precharge of one read bitline and the NMOS that parks it at ground. Only the turn-on edges are delayed |
| wrdrv | Cross-coupled write driver with its own data latch. The latch holds the word until the delayed wen falls, after the wordline; the driver stops shortly after and pulls both lines high |
| sense | Ratioed skewed inverter (trip near 72% of supply at ss), a latch transparent while le is high, and the output driver |
| nectile_ctrl | Input latches and clock-gated enables: rwlen and le are clk·en·!we, wwlen and wen are clk·en·we |

## 2. Ports and timing

The ports are listed in the following table.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | Clock. The rising edge starts an access. It must be stopped low |
| en | input | 1 | Access enable, latched at the rising edge. Setup 2.0 ns, which covers the precharge of a parked read bitline from ground (1.88 ns at ss from pre_n, precharge block bench) |
| we | input | 1 | Write when high, read when low, latched at the rising edge |
| addr | input | 6 | Row address, latched at the rising edge |
| din | input | 32 | Write data, latched at the rising edge |
| dout | output | 32 | Read data, held through write and idle cycles until the next read |
| vdd, vss | supply | 1 each | 1.62 to 1.98 V |

The input latches are transparent while clk is low. The benches change addr,
we and din 0.3 ns after each rising edge, so a hold time of 0.3 ns and a setup
time of 4.7 ns are what has been simulated. en is raised 2.0 ns before the
edge where a read follows an idle cycle. The read bitline has no keeper, so
the macro is specified at 200 MHz only.

## 3. Results

The figures below come from the schematic with estimated wire loads. No
layout has been drawn yet. Each figure names the file in `runs/` that holds
the run that made it.

The rows of the specification are listed in the following table.

| Row | Condition | Limit | Figure | Run |
|---|---|---|---|---|
| function_typical | tt, 1.80 V, 27 C, both patterns | 0 errors, 95 bits | 0 errors, 95 bits | `runs/checkerboard_tt.txt` |
| function | ss, ff, sf, fs, both patterns | 0 errors, 95 bits | 0 errors, 95 bits at each corner | `runs/checkerboard_ss.txt`, `_ff`, `_sf`, `_fs` |
| read_access | ss, 1.62 V, 0 C and 85 C | at most 2.5 ns (stretch 2.0 ns) | 1.851 ns at 0 C, 1.768 ns at 85 C | `runs/read_access_ss.txt` |
| write_time | ss, 1.62 V, 0 C | at most 1.5 ns | 0.408 ns | `runs/write_time_ss.txt` |
| rbl_margin | ff, 1.98 V, 85 C | at least 300 mV | 469 mV (trip 1.545 V) | `runs/rbl_margin_ff.txt` |
| hold_snm | every corner, 1.62 V, 30 samples | at least 200 mV | 470 mV at sf, the worst corner | `runs/hold_snm_*.txt` |
| supply_current | tt, 1.80 V, 27 C | at most 2 mA | 1.47 mA | `runs/power_tt.txt` |
| leakage_saving | ff, 1.98 V, 85 C (model) | at least 50% (stretch 65%) | model not built | none |
| model_agreement | ff, 85 C | within 15% | model not built | none |
| ctrl_* | controller bench, reset test and flow | | not built | none |

The selection tool predicts a standby saving of 77.1% for the pick from its
transistor tables with guard bands. That is a prediction of the build, not a
figure of the leakage model, which judges the row.

The checkerboard also measures the order of events after the falling clock
edge. Each figure below is the smallest over the cycles of both pattern runs
at that corner (`runs/checkerboard_*.txt`, commit 1922687), with wordlines
taken at 10% of supply at their far end and the delayed column buses at half
supply. The rules are those of the plan's timing table.

| Interval (ps) | Rule at ff | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| le falling to precharge turn-on | after le | 546 | 810 | 419 | 750 | 656 |
| rwl low to precharge turn-on | at least 100 | 195 | 291 | 138 | 279 | 253 |
| le falling to park turn-on | after le | 293 | 466 | 218 | 452 | 313 |
| wwl low to wen_dly falling (write-driver latch opens) | at least 200 | 410 | 568 | 308 | 584 | 481 |
| wordline low to first predecoded line change | at least 200 | 434 | 598 | 361 | 516 | 629 |

Rows not met and parts not built yet are listed in `signoff/pending`, with
their reasons and best figures.

## 4. Build and test

The build needs the tools of the machine image: ngspice 45, xschem, Icarus
Verilog, Python 3.11 with venv, GNU make and the SKY130 PDK at `$PDK_ROOT`.
Two commands set everything up on a fresh machine:

```
make        # Python environment, netlists, controller, tables, selection and macro netlist
make test   # the tests of the project's own measurement, selection and stimulus code
```

`make` prints the selection table, which is kept in `build/selection.log`.

The macro is signed off by `signoff`, a command of the machine image that the
project needs and does not contain. `make check` runs the build, the tests and
`signoff run signoff/nectile.toml`. Only SIGNOFF PASS on the last line of that
run is signed off. SIGNOFF OPEN means that every item that failed is listed in
`signoff/pending`. `.ci/run` runs the same steps in CI.

Runs too long for CI are make targets whose output is kept in `runs/`:

| Target | Run |
|---|---|
| `make record BENCH=name CORNER=corner RUNS=n` | One bench at one corner, with its command, commit and wall time |
| `make record-checkerboard` | Both checkerboard patterns at tt, timed against the 45-minute limit |
| `make fault-predecoder` | The checkerboard at tt on a copy with two predecoder outputs swapped |

## 5. Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `rtl/` | Controller and its co-simulation wrapper |
| `nectile/` | Tables, selection, macro emission, stimuli and measurement code |
| `benches/` | ngspice decks of the macro benches, block benches and tables |
| `signoff/` | Sign-off configuration, locked limits and pending items |
| `tests/` | pytest tests, test cases and planted faults |
| `runs/` | Recorded runs |
| `doc/` | Design review results and design failures |
