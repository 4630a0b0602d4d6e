# ==============================================================================
# report_corners.tcl  Slack of the routed controller at each library corner
# ==============================================================================
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set parasitics $::env(RESULTS_DIR)/6_final.spef
if {[file exists $parasitics]} {
  read_spef $parasitics
} else {
  error "no extracted parasitics at $parasitics"
}

# Each corner alone, with the constraint file's derate
set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_$corner = [format %.4f [worst_slack -max -corner $corner]]"
  puts $report "hold_slack_$corner = [format %.4f [worst_slack -min -corner $corner]]"
}
close $report

# ------------------------------------------------------------------------------
# Output bounds
# ------------------------------------------------------------------------------
# The bound tables come from the constraint file itself, because the written
# SDC holds only the expanded exceptions.
set constraints [open $::env(SDC_FILE)]
set text [read $constraints]
close $constraints
foreach table {tco_max tco_min} {
  if {![regexp "array set $table \\{(.*?)\n\\}" $text -> body]} {
    error "no $table table in $::env(SDC_FILE)"
  }
  array set $table $body
}

proc output_ports {name} {
  if {$name in {addr_l din_l}} {
    return [get_ports "$name\[*\]"]
  }
  return [get_ports $name]
}

# slack of the worst path to the ports at one corner and output edge
proc worst_slack_to {ports delay corner edge} {
  set paths [find_timing_paths -${edge}_to $ports -path_delay $delay -scenes $corner -group_path_count 1]
  if {[llength $paths] == 0} {
    error "no $delay path to [get_full_name [lindex $ports 0]] ($edge) at $corner"
  }
  return [get_property [lindex $paths 0] slack]
}

proc output_rows {checks} {
  set rows {}
  foreach corner $::env(CORNERS) {
    foreach name [lsort [array names ::tco_max]] {
      foreach {check delay} $checks {
        foreach edge {rise fall} {
          lappend rows [list $name $corner $check $edge [worst_slack_to [output_ports $name] $delay $corner $edge]]
        }
      }
    }
  }
  return $rows
}

set rows [output_rows {latest max earliest min}]

# Latch openings
# With every input settled at the rise no path borrows through a latch, so
# a path launched at the fall is an opening and is held to tco_max alone.
set_input_delay -clock clk -max 0 [get_ports {en we addr[*] din[*]}]
foreach name [array names tco_max] {
  foreach edge {rise fall} index {0 end} {
    set_max_delay [lindex $tco_max($name) $index] -fall_from [get_clocks clk] -${edge}_to [output_ports $name]
  }
}
lappend rows {*}[output_rows {opening max}]

set report [open $::env(REPORTS_DIR)/output_slack.rpt w]
foreach row $rows {
  lassign $row name corner check edge slack
  puts $report [format "%-8s %-5s %-9s %-5s %8.4f" $name $corner $check $edge $slack]
}
close $report
