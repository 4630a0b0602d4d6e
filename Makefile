# ==============================================================================
# Makefile  Build, selection and checks of the Nectile macro
# ==============================================================================
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
VENV    := .venv
PYTHON  := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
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

.PHONY: all setup netlist ctrl tables macro stimuli test signoff check pending clean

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
	signoff run signoff/nectile.toml

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: all test
	$(MAKE) --no-print-directory pending
	signoff run signoff/nectile.toml

clean:
	rm -rf build
