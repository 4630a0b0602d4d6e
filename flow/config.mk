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
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# The port buffers that the flow would add lie inside the clock-to-output
# bounds of the constraint file, and the benches already place kit buffers
# on every controller output.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Timing repair after the tree stops with ODB-0445 on the tree's non-default
# routing rule, so the tree is built without one.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none
