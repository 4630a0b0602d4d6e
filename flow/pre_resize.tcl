# ==============================================================================
# pre_resize.tcl  en's latch gates behind a buffer of their own
# ==============================================================================
# The en pin's port buffer drives the 32 gates ahead of the din_l latches and
# the few loads that start precharge, release park and open the address
# gate. Buffered
# as one net, the fast loads end up deep in the tree, or the latch gates do.
# The latch gates are moved here behind one buffer, which repair then splits,
# so the fast loads stay on the port buffer.
proc port_buffer_net {} {
  set port_loads [get_pins -of_objects [get_nets en] -filter "direction == input"]
  if {[llength $port_loads] != 1} {
    error "pre_resize.tcl: en should drive one port buffer, found [llength $port_loads] loads"
  }
  set port_buffer [get_cells -of_objects $port_loads]
  return [get_nets -of_objects [get_pins -of_objects $port_buffer -filter "direction == output"]]
}

# synthesis buffers of en
set en_net [port_buffer_net]
set buffers {}
set nets [list $en_net]
while {[llength $nets] > 0} {
  set next {}
  foreach net $nets {
    foreach pin [get_pins -of_objects $net -filter "direction == input"] {
      set cell [get_cells -of_objects $pin]
      if {[string match {sky130_fd_sc_hd__*buf_*} [get_property $cell ref_name]]} {
        lappend buffers [get_full_name $cell]
        lappend next [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]]
      }
    }
  }
  set nets $next
}
if {[llength $buffers] > 0} {
  remove_buffers {*}$buffers
}
set en_net [port_buffer_net]

# a gate belongs to the latches when its output feeds a din_l latch
set latch_gates {}
foreach pin [get_pins -of_objects $en_net -filter "direction == input"] {
  set gate [get_cells -of_objects $pin]
  foreach output [get_pins -of_objects $gate -filter "direction == output"] {
    foreach load [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
      set name [get_full_name [get_cells -of_objects $load]]
      if {[string match {din_l*} $name]} {
        lappend latch_gates $pin
        break
      }
    }
  }
}
if {[llength $latch_gates] != 32} {
  error "pre_resize.tcl: expected 32 latch gates on en, found [llength $latch_gates]"
}
insert_buffer -buffer_cell sky130_fd_sc_hd__buf_8 -net $en_net -load_pins $latch_gates \
  -buffer_name en_latch_gates -net_name en_latch_gates
