# ==============================================================================
# config.mk  OpenROAD flow settings of nectile_ctrl
# ==============================================================================
export DESIGN_NAME     = nectile_ctrl
export DESIGN_NICKNAME = nectile_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(NECTILE_ROOT)/rtl/nectile_ctrl.sv
export SDC_FILE           = $(NECTILE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------
# The kit's slow and fast Liberty closest to the macro's supply range, so the
# flow repairs setup at the slow corner and hold at the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# About 130 cells (1430 um2 with taps) in a 4900 um2 core, near 30%
# utilisation. The die is larger than the cells need so that the 83 pins sit
# 4 um apart on its edge. On a 57 um die the detailed router was still
# clearing violations after 6 minutes, and here it finishes in about 10 s.
export DIE_AREA       = 0 0 90 90
export CORE_AREA      = 10 10 80 80
export PLACE_DENSITY  = 0.65

# Inputs get port buffers, so en can be split to its 43 loads. Outputs get
# none, because the benches already place a kit buffer on every output.
# pre_resize.tcl puts en's 32 din latch gates behind a buffer of their own
# before repair builds the tree.
export DONT_BUFFER_PORTS = 0
export BUFFER_PORTS_ARGS = -inputs
export PRE_RESIZE_TCL    = $(NECTILE_ROOT)/flow/pre_resize.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
export PRE_CTS_TCL = $(NECTILE_ROOT)/flow/pre_cts.tcl
