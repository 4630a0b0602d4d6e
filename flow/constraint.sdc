# ==============================================================================
# constraint.sdc  Timing constraints of nectile_ctrl
# ==============================================================================
current_design nectile_ctrl

# ------------------------------------------------------------------------------
# Clock and derate
# ------------------------------------------------------------------------------
set clock_period 5.0
set low_phase    2.5

create_clock -name clk -period $clock_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Every input is set up 2.0 ns before the rising edge and held 0.3 ns after
# it, and comes from a kit buffer.
set input_setup 2.0
set input_hold  0.3
set data_inputs [get_ports {en we addr[*] din[*]}]

set_input_delay -clock clk -max [expr {$clock_period - $input_setup}] $data_inputs
set_input_delay -clock clk -min $input_hold $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# The access latches are opened by clk low and en high together, and en may
# rise part-way through the low phase, so their gate may open late by design.
# Its clock gating check allows en that late part of the setup window.
set late_input [expr {$clock_period - $input_setup - $low_phase}]
set access_gates [get_cells -of_objects \
  [get_pins -of_objects [get_nets -of_objects [get_pins -hierarchical */GATE]] -filter "direction == output"]]
set_clock_gating_check -setup [expr {-$late_input}] $access_gates

# ------------------------------------------------------------------------------
# Clock-to-output bounds
# ------------------------------------------------------------------------------
# tco_max is the latest change of each output after the clock edge that moves
# it, or after en when en arrives late in the low phase. The co-simulation
# gives each output this delay. tco_min is the earliest change after a clock
# edge, so every enable lies in the window between the two at every corner,
# which bounds the skew between the enables.
array set tco_max {
  rwlen   0.50
  le      0.50
  wwlen   0.50
  wen     0.50
  pre_n   0.50
  park    0.50
  addr_l  1.20
  din_l   1.20
}
array set tco_min {
  rwlen   0.05
  le      0.05
  wwlen   0.05
  wen     0.05
  pre_n   0.05
  park    0.05
  addr_l  0.05
  din_l   0.05
}

# Loads are the kit buffers that take each output into the array.
set_load 0.0045 [get_ports {rwlen le wwlen wen pre_n park}]
set_load 0.0025 [get_ports {addr_l[*] din_l[*]}]
set_output_delay -clock clk 0 [all_outputs]

# A latch opened by the clock fall passes an input that arrives later in the
# low phase, and the timer launches that path at the fall with the borrowed
# time, so the falling-edge bounds add the late part of the setup window.

set buses {addr_l din_l}
foreach name [array names tco_max] {
  if {$name in $buses} {
    set ports [get_ports "$name\[*\]"]
  } else {
    set ports [get_ports $name]
  }
  set_max_delay $tco_max($name) -rise_from [get_clocks clk] -to $ports
  set_max_delay [expr {$tco_max($name) + $late_input}] -fall_from [get_clocks clk] -to $ports
  set_min_delay $tco_min($name) -from [get_clocks clk] -to $ports
}
