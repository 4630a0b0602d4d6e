# ==============================================================================
# Makefile  Build, selection and checks of the Nectile macro
# ==============================================================================
PYTHON  ?= python3
JOBS    ?= $(shell nproc)
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := cell8t_rlvt_slvt cell8t_rlvt_sstd cell8t_rstd_slvt cell8t_rstd_sstd \
         predec3to8 rowdrv precharge wrdrv sense

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist ctrl tables macro test check clean

all: netlist ctrl macro

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $< >build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build
