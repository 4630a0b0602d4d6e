# ==============================================================================
# Makefile  Build, selection and checks of the Nectile macro
# ==============================================================================
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV    := .venv
PYTHON  := $(VENV)/bin/python
# Cores are the smaller of what the scheduler gives and a cgroup CPU quota,
# where one is set, because nproc does not see the quota.
CPU_QUOTA := $(shell awk '$$1 != "max" {print int(($$1 + $$2 - 1) / $$2)}' /sys/fs/cgroup/cpu.max 2>/dev/null)
JOBS    ?= $(shell n=$$(nproc); q=$(or $(CPU_QUOTA),$$n); echo $$(( q < n ? q : n )))
# Sign-off runs side by side are limited by memory as well as by cores. The
# largest run (checkerboard, 713 ns) peaked at 3467 MiB, nearly all of it held
# from its first step (runs/ci_memory.txt). Each run is given that plus 10%,
# and 2 GiB are kept back for signoff, make, the system and the page cache,
# so that a 24 GiB machine runs five and never six at once.
RUN_MIB      := 3820
RESERVE_MIB  := 2048
MEMORY_JOBS  := $(shell awk '/^MemAvailable/ {j = int(($$2 / 1024 - $(RESERVE_MIB)) / $(RUN_MIB)); print (j < 1) ? 1 : j}' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) < $(MEMORY_JOBS) ? $(JOBS) : $(MEMORY_JOBS) )))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := cell8t_rlvt_slvt cell8t_rlvt_sstd cell8t_rstd_slvt cell8t_rstd_sstd \
         predec3to8 rowdrv clkgate coltiming precharge wrdrv sense
BENCHES := checkerboard falling_edges read_access write_time rbl_margin power

NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI  := $(BENCHES:%=build/benches/%_stimulus.spice)
CTRL_VVP := build/ctrl/nectile_ctrl_cosim.vvp
RTL      := rtl/nectile_ctrl.sv rtl/nectile_ctrl_cosim.sv
PACKAGE  := $(wildcard nectile/*.py)

.PHONY: all setup netlist ctrl tables macro stimuli test signoff check pending clean \
        record record-checkerboard fault-predecoder record-ci

all: setup netlist ctrl macro stimuli

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# ------------------------------------------------------------------------------
# Controller for co-simulation
# ------------------------------------------------------------------------------
ctrl: $(CTRL_VVP)

$(CTRL_VVP): $(RTL)
	@mkdir -p build/ctrl
	iverilog -g2012 -Wall -o $@ $(RTL)

# ------------------------------------------------------------------------------
# Tables, selection and macro netlist
# ------------------------------------------------------------------------------
tables: build/tables/tables.json

build/tables/tables.json: $(NETLISTS) $(PACKAGE) $(wildcard benches/tables/*.sp) | setup
	$(PYTHON) -m nectile.tables --out build/tables --jobs $(JOBS) 2>&1 | tee build/tables.log

macro: build/macro/nectile_macro.spice

# The selection writes the cell map and the tile's schematic. The loaded
# netlists follow from the extracted tile, and fail without it.
build/macro/cellmap.csv: build/tables/tables.json $(PACKAGE)
	$(PYTHON) -m nectile.selection --tables build/tables/tables.json --out build/macro \
	  $(if $(EXCLUDE),--exclude $(EXCLUDE)) 2>&1 | tee build/selection.log
	@test -s $@ && test -s build/macro/nectile_tile.spice

build/macro/nectile_macro.spice: build/macro/cellmap.csv build/extracted/nectile_tile.spice $(PACKAGE)
	$(PYTHON) -m nectile.emit --cellmap build/macro/cellmap.csv \
	  --extracted build/extracted/nectile_tile.spice --out build/macro
	@test -s $@

build/macro/nectile_loads.spice build/macro/nectile_aggressor.spice: build/macro/nectile_macro.spice
	@test -s $@

stimuli: $(STIMULI)

build/benches/%_stimulus.spice: $(PACKAGE) | setup
	$(PYTHON) -m nectile.stimulus $* --out $@

# ------------------------------------------------------------------------------
# Tile layout and extraction
# ------------------------------------------------------------------------------
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout extract

layout: build/layout/nectile_tile.gds

# The GDS is removed first, so a script that stops early leaves none behind.
build/layout/nectile_tile.gds: layout/nectile_tile.tcl build/macro/cellmap.csv
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) layout/nectile_tile.tcl </dev/null >build/layout/nectile_tile.log 2>&1
	@! grep -E 'Unrecognized layer|^Error' build/layout/nectile_tile.log
	@grep -E '^(cell|tile) = ' build/layout/nectile_tile.log
	@test -s $@

extract: build/extracted/nectile_tile.spice

build/extracted/nectile_tile.spice: build/layout/nectile_tile.gds build/macro/cellmap.csv \
                                    $(NETLISTS) signoff/tile.toml
	signoff extract signoff/tile.toml nectile_tile
	@test -s $@ && touch $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p build
	signoff run signoff/tile.toml -j $(JOBS) 2>&1 | tee build/signoff_tile.log
	signoff run signoff/nectile.toml -j $(SIGNOFF_JOBS) 2>&1 | tee build/signoff.log

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: all test pending
	$(MAKE) --no-print-directory signoff

# ------------------------------------------------------------------------------
# Recorded runs
# ------------------------------------------------------------------------------
# Too long for CI. Each keeps its whole output in runs/, failures too.

RECORD := build/record
BENCH  ?= checkerboard
CORNER ?= tt
RUNS   ?= 2
SIM     = signoff sim signoff/nectile.toml $(BENCH) --corner $(CORNER) -j $(RUNS)

record: all
	@mkdir -p runs $(RECORD)
	@{ echo "# $(BENCH) at $(CORNER) on the schematic with the extracted tile, $(RUNS) runs side by side"; \
	   echo "# command: $(SIM)"; \
	   echo "# commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ' with uncommitted changes')"; \
	   echo "# started: $$(date -u '+%F %T UTC') on $$(nproc) cores"; \
	   start=$$(date +%s); \
	   $(SIM) --out $(RECORD)/$(BENCH)_$(CORNER) 2>&1; status=$$?; \
	   echo "# exit status: $$status"; \
	   echo "# wall time: $$(( $$(date +%s) - start )) s"; } \
	 | tee runs/$(BENCH)_$(CORNER).txt

record-checkerboard:
	$(MAKE) --no-print-directory record BENCH=checkerboard CORNER=tt RUNS=2

# The whole of .ci/run on a fresh clone of the committed HEAD, timed by phase
record-ci:
	.ci/record

fault-predecoder: all
	@rm -rf $(RECORD)/fault-predecoder && mkdir -p runs $(RECORD)/fault-predecoder
	rsync -a --exclude build --exclude .venv --exclude .git --exclude runs ./ $(RECORD)/fault-predecoder/
	ln -s $(CURDIR)/$(VENV) $(RECORD)/fault-predecoder/$(VENV)
	cd $(RECORD)/fault-predecoder && patch -p1 < tests/faults/swapped_predecoder.patch
	$(MAKE) -C $(RECORD)/fault-predecoder all JOBS=$(JOBS) >$(RECORD)/fault-predecoder.log 2>&1
	@{ echo "# checkerboard at tt with tests/faults/swapped_predecoder.patch applied to a copy"; \
	   echo "# command: $(SIM)"; \
	   echo "# commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ' with uncommitted changes')"; \
	   echo "# started: $$(date -u '+%F %T UTC')"; \
	   cd $(RECORD)/fault-predecoder && $(SIM) --out build/sim 2>&1; \
	   echo "# exit status: $$?"; } \
	 | tee runs/fault_predecoder.txt

# ------------------------------------------------------------------------------
# Crossed corners and mismatch records
# ------------------------------------------------------------------------------
# Outside CI. Each corner or row keeps its whole output in runs/, with the
# figures of every run, failures too, and the target fails if any run did.
# Start them under taskset to keep them on their own cores.

.PHONY: crossings mismatch

CROSS_CONFIG   := benches/crossings.toml
CROSS_CORNERS  := ss_cold ff_hot_lowv ff_cold_highv ff_slow_wires ss_fast_wires
CROSS_VARIANTS := rlvt_slvt rlvt_sstd rstd_slvt rstd_sstd
CROSS_CELLS    := $(foreach deck,read write,$(CROSS_VARIANTS:%=$(deck)_%))
CROSS_BENCHES  := ctrl_cosim coltiming precharge predec3to8 rowdrv sense wrdrv $(CROSS_CELLS) hold_snm
CROSS_DECKS    := $(CROSS_CELLS:%=build/crossings/decks/%.sp)
MISMATCH       := sense_trip far_read cell_write
RECORD_JOBS    ?= 3

# header, run, every figure line of its logs, status and wall time
define record_sim
{ echo "# $(1) on the schematic, $(RECORD_JOBS) runs side by side"; \
  echo "# command: $(2)"; \
  echo "# commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ' with uncommitted changes')"; \
  echo "# started: $$(date -u '+%F %T UTC') on $$(nproc) cores ($$(taskset -pc $$$$ | sed 's/.*: //'))"; \
  start=$$(date +%s); \
  $(2) --out $(3) 2>&1; status=$$?; \
  echo "# figures of every run"; \
  for log in $$(find $(3)/spec -name run.log -o -name command.log | sort -V); do \
    run=$${log#$(3)/spec/}; \
    grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' $$log | sed "s|^|$${run%/*}: |"; \
  done; \
  echo "# exit status: $$status"; \
  echo "# wall time: $$(( $$(date +%s) - start )) s"; \
  test $$status -eq 0; } 2>&1 | tee $(4)
endef

build/crossings/decks/read_%.sp: benches/tables/read.sp
	@mkdir -p $(@D)
	sed -e '1a * Copied from $< by make crossings, with the cell filled in' -e 's/@cell/cell8t_$*/g' $< >$@

build/crossings/decks/write_%.sp: benches/tables/write.sp
	@mkdir -p $(@D)
	sed -e '1a * Copied from $< by make crossings, with the cell filled in' -e 's/@cell/cell8t_$*/g' $< >$@

crossings: netlist ctrl $(CROSS_DECKS)
	@mkdir -p runs $(RECORD)
	@failed=0; \
	for corner in $(CROSS_CORNERS); do \
	  $(call record_sim,crossings at $$corner,signoff sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $$corner -j $(RECORD_JOBS),$(RECORD)/crossings_$$corner,runs/crossings_$$corner.txt) \
	    || failed=1; \
	done; \
	test $$failed -eq 0

mismatch: netlist build/macro/nectile_loads.spice
	@mkdir -p runs $(RECORD)
	@failed=0; \
	for bench in $(MISMATCH); do \
	  $(call record_sim,$$bench over 30 mismatch samples at its row's corner,signoff sim signoff/nectile.toml $$bench -j $(RECORD_JOBS),$(RECORD)/mismatch_$$bench,runs/mismatch_$$bench.txt) \
	    || failed=1; \
	done; \
	test $$failed -eq 0

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Leakage model
# ------------------------------------------------------------------------------
# The selection takes its periphery figure from the model's block runs at ff.
# Kit cells come from their extracted layouts, as in the sign-off benches.

.PHONY: model record-model record-liberty

KIT_CELLS     := buf_2 buf_4 buf_8 buf_16 inv_1 dlxtn_1 clkinv_1 and2_0 lpflow_isobufsrc_1 mux2i_1 nor2_1 o21a_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/sky130_fd_sc_hd__%.spice)

model: build/model/periphery.json

$(KIT_EXTRACTED) &: signoff/nectile.toml
	signoff extract signoff/nectile.toml $(KIT_CELLS:%=sky130_fd_sc_hd__%)

build/model/periphery.json: $(NETLISTS) $(KIT_EXTRACTED) $(PACKAGE) benches/leakage/periphery.sp \
                            rtl/nectile_ctrl.sv | setup
	$(PYTHON) -m nectile.model periphery --corner ff --out build/model 2>&1 | tee build/model.log
	@test -s $@

build/macro/cellmap.csv: build/model/periphery.json

# The model bench at ff, once, with its figures
record-model: all
	$(MAKE) --no-print-directory record BENCH=leakage_model CORNER=ff RUNS=1
	mv runs/leakage_model_ff.txt runs/leakage_model_ff.tmp
	{ sed -n '1,4p' runs/leakage_model_ff.tmp; \
	  echo "# figures"; cat $(RECORD)/leakage_model_ff/spec/leakage_model/ff/command.log; \
	  sed -n '5,$$p' runs/leakage_model_ff.tmp; } >runs/leakage_model_ff.txt
	rm runs/leakage_model_ff.tmp

# One kit cell's leakage against the kit's Liberty at its own condition
record-liberty: $(KIT_EXTRACTED) | setup
	@mkdir -p runs
	@{ echo "# sky130_fd_sc_hd__buf_2 leakage, ngspice against the kit's Liberty (ff_100C_1v95)"; \
	   echo "# command: $(PYTHON) -m nectile.model liberty --cell buf_2"; \
	   echo "# commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ' with uncommitted changes')"; \
	   echo "# started: $$(date -u '+%F %T UTC')"; \
	   $(PYTHON) -m nectile.model liberty --cell buf_2 --out build/model/liberty 2>&1; \
	   echo "# exit status: $$?"; } | tee runs/kit_leakage_liberty.txt

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# Outside CI. Each simulation keeps its record in runs/. The read_access deck
# writes no waveforms, so its run folder is copied and run again with a write
# of the plotted nodes, and the copy must print the same access time. The
# simulations come first, so their records name a clean commit. The leakage
# plot fails until the model's record runs/leakage_model_ff.txt exists.

.PHONY: plots

PLOTS        := build/plots
PLOT         := $(PYTHON) doc/plots/plot_datasheet.py
PLOT_NODES   := v(vdd) v(clk) v(rwl63_8) v(rbl31) v(dout31)
PLOT_READ    := $(PLOTS)/read_access/spec/read_access/ss_temp_0.0
PLOT_HOLD    := $(PLOTS)/hold_snm/spec/hold_snm/sf

plots: RECORD_JOBS := 1
plots: all
	@mkdir -p runs $(PLOTS)
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE, the Python with the klayout module, is not set"; exit 1; }

# read at ss and hold butterflies
	@$(call record_sim,read_access at ss and 0 C for the datasheet plot,signoff sim signoff/nectile.toml read_access --corner ss --at temp=0 -j $(RECORD_JOBS),$(PLOTS)/read_access,runs/plots_read_access_ss.txt)
	rm -rf $(PLOTS)/wave && cp -a $(PLOT_READ) $(PLOTS)/wave
	sed -i '/^tran /a set filetype=binary\nwrite read_access.raw $(PLOT_NODES)' $(PLOTS)/wave/run.sp
	cd $(PLOTS)/wave && SPICE_USERINIT_DIR=$(CURDIR)/$(PLOTS)/read_access/spice ngspice -b run.sp >run.log 2>&1
	@first=$$(grep -E '^t_read_ns = ' $(PLOT_READ)/run.log); again=$$(grep -E '^t_read_ns = ' $(PLOTS)/wave/run.log); \
	 echo "# copy run with $(PLOT_NODES) written: $$again" | tee -a runs/plots_read_access_ss.txt; \
	 test -n "$$first" && test "$$first" = "$$again"
	@$(call record_sim,hold_snm at sf with nominal devices for the datasheet plot,signoff sim signoff/nectile.toml hold_snm --corner sf --samples 0 -j $(RECORD_JOBS),$(PLOTS)/hold_snm,runs/plots_hold_snm_sf.txt)

# plots
	$(PLOT) read $(PLOTS)/wave/read_access.raw doc/plots/read_ss.png \
	  --title "Read of a 1 from row 63, column 31 after idle cycles, ss, 1.62 V, 0 C"
	$(PLOT) butterfly $(PLOT_HOLD) doc/plots/hold_butterfly.png \
	  --title "Hold butterflies, sf, 1.62 V, 0 C, nominal devices (dashed: qb swept)"
	$(PYTHON_EXE) layout/plot_tile.py build/layout/nectile_tile.gds $(PLOTS)/tile_layout.png
	$(PLOT) tile $(PLOTS)/tile_layout.png doc/tile_layout.png
	$(PLOT) leakage runs/leakage_model_ff.txt doc/plots/leakage_ff.png \
	  --title "Standby leakage of the macro by variant and pattern, ff, 1.98 V, 85 C"

# ------------------------------------------------------------------------------
# Controller testbench, power-up test and flow
# ------------------------------------------------------------------------------
.PHONY: ctrl-bench ctrl-reset ctrl-flow record-ctrl fault-ctrl

build/macro/cellmap.csv build/macro/nectile_macro.spice: flow/constraint.sdc

ctrl-bench:
	tb/run_bench.sh ctrl_bench

ctrl-reset:
	tb/run_bench.sh ctrl_reset

# FLOW_CORES sets the flow's threads, two by default
ctrl-flow: setup
	flow/run_flow.sh

# Both Icarus benches and the flow, one record each
record-ctrl: setup
	@mkdir -p runs
	@for bench in ctrl_bench ctrl_reset ctrl_flow; do \
	  case $$bench in ctrl_flow) cmd="flow/run_flow.sh" ;; *) cmd="tb/run_bench.sh $$bench" ;; esac; \
	  { echo "# $$bench"; \
	    echo "# command: $$cmd$$(test $$bench = ctrl_flow && echo " (FLOW_CORES=$${FLOW_CORES:-2})")"; \
	    echo "# commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ' with uncommitted changes')"; \
	    echo "# started: $$(date -u '+%F %T UTC') on $$(nproc) cores ($$(taskset -pc $$$$ | sed 's/.*: //'))"; \
	    start=$$(date +%s); \
	    /usr/bin/time -f '# cpu time: %U s user, %S s system' $$cmd 2>&1; status=$$?; \
	    echo "# exit status: $$status"; \
	    echo "# wall time: $$(( $$(date +%s) - start )) s"; } | tee runs/$$bench.txt; \
	done

# The testbench on a copy with the planted logic fault
FAULT_CTRL := tests/faults/read_q_without_en.patch

fault-ctrl:
	@rm -rf $(RECORD)/fault-ctrl && mkdir -p runs $(RECORD)/fault-ctrl
	cp -r rtl tb $(RECORD)/fault-ctrl/
	cd $(RECORD)/fault-ctrl && patch -p1 < $(CURDIR)/$(FAULT_CTRL)
	@{ echo "# ctrl_bench with $(FAULT_CTRL) applied to a copy"; \
	   echo "# command: tb/run_bench.sh ctrl_bench"; \
	   echo "# commit: $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':(exclude)runs' || echo ' with uncommitted changes')"; \
	   echo "# started: $$(date -u '+%F %T UTC')"; \
	   SIGNOFF_DIR=$(CURDIR)/$(RECORD)/fault-ctrl/build $(RECORD)/fault-ctrl/tb/run_bench.sh ctrl_bench 2>&1; \
	   echo "# exit status: $$?"; } | tee runs/fault_ctrl_bench.txt
