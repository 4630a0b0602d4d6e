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

# ------------------------------------------------------------------------------
# Clock-to-output bounds
# ------------------------------------------------------------------------------
# tco_max is the latest change of an output after the clock edge that moves
# it, or after the latest input (en at its setup time) when that comes later
# in the low phase. tco_min is the earliest change after either clock edge.
# An entry holds one bound for both edges of the output, or a rising and a
# falling one. The co-simulation takes its output delays from these tables.
# tco_min is one value for every output, so the co-simulation at the fast
# corner adds no skew between outputs. Each output's own earliest change in
# the routed controller is later.
array set tco_max {
  rwlen   0.60
  le      0.60
  wwlen   0.60
  wen     0.60
  pre_n   0.80
  park    1.50
  addr_l  1.60
  din_l   1.60
}
array set tco_min {
  rwlen   0.10
  le      0.10
  wwlen   0.10
  wen     0.10
  pre_n   0.10
  park    0.10
  addr_l  0.10
  din_l   0.10
}

# Loads are the kit buffers that take each output into the array
set_load 0.0045 [get_ports {rwlen le wwlen wen pre_n park}]
set_load 0.0025 [get_ports {addr_l[*] din_l[*]}]
set_output_delay -clock clk 0 [all_outputs]

# en at its setup time arrives en_arrival after the rise, late_input after
# the fall. Every latch opens at the fall, and the timer launches a path
# through an open latch from the fall with the borrowed time, so that bound
# adds late_input. A path from the en pin through gates alone starts at its
# input delay, so that bound adds en_arrival. Either way the output is held
# to tco_max from en. A path from the clk pin is held to tco_max from either
# edge.
#
# The timer cannot tell a latch opening at the fall from a path borrowing
# through it, so the opening (clock fall to output) is held only to
# tco_max + late_input. tco_max of park, addr_l and din_l is therefore set no
# lower than their opening path in the routed controller, timed with every
# input at its hold time.
set en_arrival [expr {$clock_period - $input_setup}]
set late_input [expr {$en_arrival - $low_phase}]

foreach name [array names tco_max] {
  if {$name in {addr_l din_l}} {
    set ports [get_ports "$name\[*\]"]
  } else {
    set ports [get_ports $name]
  }
  foreach edge {rise fall} index {0 end} {
    set latest   [lindex $tco_max($name) $index]
    set earliest [lindex $tco_min($name) $index]
    set_max_delay $latest -from [get_ports clk] -${edge}_to $ports
    set_max_delay [expr {$latest + $late_input}] -fall_from [get_clocks clk] -${edge}_to $ports
    set_max_delay [expr {$latest + $en_arrival}] -from [get_ports en] -${edge}_to $ports
    set_min_delay $earliest -from [get_clocks clk] -${edge}_to $ports
  }
}

# The enables and the high-phase term of pre_n are clk ANDed with a latch
# output. A latch change in the low phase cannot move them, because the clock
# holds each gate off, but it must have passed the gate before the rise. So
# these paths are held to tco_max after the rise rather than after the fall.
set gated {rwlen le wwlen wen pre_n}
foreach name $gated {
  foreach edge {rise fall} index {0 end} {
    set_max_delay [expr {$low_phase + [lindex $tco_max($name) $index]}] \
      -from [all_registers -level_sensitive] -${edge}_to [get_ports $name]
  }
}
