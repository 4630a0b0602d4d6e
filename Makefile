# ==============================================================================
# Makefile  Build, selection and checks of the Nectile macro
# ==============================================================================
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV    := .venv
PYTHON  := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
# A macro bench holds about 3.5 GB in ngspice, so sign-off runs side by side
# are limited by the memory available as well as by the cores.
MEMORY_JOBS  := $(shell awk '/^MemAvailable/ {j = int($$2 / 4194304); print (j < 1) ? 1 : j}' /proc/meminfo)
SIGNOFF_JOBS ?= $(shell echo $$(( $(JOBS) < $(MEMORY_JOBS) ? $(JOBS) : $(MEMORY_JOBS) )))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := cell8t_rlvt_slvt cell8t_rlvt_sstd cell8t_rstd_slvt cell8t_rstd_sstd \
         predec3to8 rowdrv coltiming precharge wrdrv sense
BENCHES := checkerboard read_access write_time rbl_margin power

NETLISTS := $(CELLS:%=build/netlist/%.spice)
STIMULI  := $(BENCHES:%=build/benches/%_stimulus.spice)
CTRL_VVP := build/ctrl/nectile_ctrl_cosim.vvp
RTL      := rtl/nectile_ctrl.sv rtl/nectile_ctrl_cosim.sv
PACKAGE  := $(wildcard nectile/*.py)

.PHONY: all setup netlist ctrl tables macro stimuli test signoff check pending clean \
        record record-checkerboard fault-predecoder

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

build/macro/nectile_macro.spice: build/tables/tables.json $(PACKAGE)
	$(PYTHON) -m nectile.selection --tables build/tables/tables.json --out build/macro \
	  $(if $(EXCLUDE),--exclude $(EXCLUDE)) 2>&1 | tee build/selection.log
	@test -s $@

stimuli: $(STIMULI)

build/benches/%_stimulus.spice: $(PACKAGE) | setup
	$(PYTHON) -m nectile.stimulus $* --out $@

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	@mkdir -p build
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
	@{ echo "# $(BENCH) at $(CORNER) on the schematic, $(RUNS) runs side by side"; \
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

clean:
	rm -rf build
