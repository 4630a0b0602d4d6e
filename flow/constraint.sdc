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
#
# Each bound holds the routed controller's own figure at the worse flow
# corner with 0.03 to 0.1 ns to spare (runs/ctrl_flow.txt). Bounds set at the
# routed figures moved repair enough that the next run missed them by as
# much.
#
#   addr_l   the address latch opening at the fall through the gate that
#            follows it. From en the bound is ten_max below
#   read_q   late en through the qualifier latch, settled 0.6 ns before the
#            rise at the clock gates
#   write_q  as read_q
#   pre_n    rise is the clk pin through one gate, which the timer counts as
#            clock network, so repair leaves it alone. Fall is one gate after
#            en, and precharge gets 2.0 ns less this bound after idle cycles
#   park     fall releases rbl one gate after en. Rise follows en_l after
#            the access
#   din_l    as addr_l, for the write drivers
#
# tco_min is the earliest change at the fast corner, rounded down. addr_l
# may change one gate after the clock fall, because en from the pin gates
# it; the predecoders' own latches hold it back from the rows. read_q and
# write_q must stay put for at least 0.10 ns after the fall, because the clock
# gates see the clk pin itself. park's fall follows en rather than a clock
# edge, so its tco_min stays at 0.10 ns, about one gate after en.
array set tco_max {
  addr_l   {1.98 1.90}
  read_q   {1.45 1.17}
  write_q  {1.47 1.17}
  pre_n    {0.66 0.53}
  park     {1.76 0.47}
  din_l    {1.66 1.48}
}
array set tco_min {
  addr_l   {0.10 0.10}
  read_q   {0.41 0.33}
  write_q  {0.41 0.33}
  pre_n    {0.14 0.10}
  park     {0.41 0.10}
  din_l    {0.41 0.33}
}

# en reaches addr_l through the address gate alone in the low phase, after
# the address latch, so after idle cycles the address follows en by these
# bounds rather than by the latch's. The co-simulation times addr_l's gate
# by them and its latch by tco_max and tco_min.
array set ten_max {
  addr_l   {0.85 0.85}
}
array set ten_min {
  addr_l   {0.10 0.10}
}

# Loads are the kit buffers that take each output into the array
set_load 0.0025 [get_ports {addr_l[*] read_q write_q pre_n din_l[*]}]
set_load 0.0045 [get_ports park]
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
# through it, so here the opening is held only to tco_max + late_input.
# flow/report_corners.tcl times the openings again with every input settled
# at the rise, against tco_max alone.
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
    if {[info exists ten_max($name)]} {
      set from_en [lindex $ten_max($name) $index]
    } else {
      set from_en $latest
    }
    set_max_delay $latest -from [get_ports clk] -${edge}_to $ports
    set_max_delay [expr {$latest + $late_input}] -fall_from [get_clocks clk] -${edge}_to $ports
    set_max_delay [expr {$from_en + $en_arrival}] -from [get_ports en] -${edge}_to $ports
    set_min_delay $earliest -from [get_clocks clk] -${edge}_to $ports
  }
}

# The high-phase term of pre_n is clk ANDed with write_q. A change of
# write_q in the low phase cannot move pre_n, because the clock holds that
# term off, but it must have passed the gate before the rise. So this path is
# held to tco_max after the rise rather than after the fall.
foreach edge {rise fall} index {0 end} {
  set_max_delay [expr {$low_phase + [lindex $tco_max(pre_n) $index]}] \
    -from [all_registers -level_sensitive] -${edge}_to [get_ports pre_n]
}

# park falls only when en rises, and en_l rises only behind en, so en_l
# rising never moves park. Without this the timer holds park's fall to the
# latch path rather than to the one gate after en.
set_false_path -rise_through [get_pins {en_l$_DLATCH_N_/Q}] -fall_to [get_ports park]
