# ==============================================================================
# pre_cts.tcl  One clock buffer for the controller's latches
# ==============================================================================
# The tree builder splits the 41 latch gates into a root and four leaves, near
# 1 ns of latency at the slow corner, which every latch output then carries.
# One clkbuf_16 drives them all within the slew limit, so it is placed here
# and the tree builder is told to leave the clock alone. The high-phase gate
# of pre_n stays on the clk pin itself, ahead of the buffer.
set latch_gates [get_pins -of_objects [all_registers -level_sensitive] -filter "direction == input && is_clock"]
if {[llength $latch_gates] == 0} {
  error "pre_cts.tcl: no latch clock pins found"
}
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_16 -net clk -load_pins $latch_gates \
  -buffer_name clkbuf_latches -net_name clk_latches
set_cts_config -skip_nets {clk clk_latches}
