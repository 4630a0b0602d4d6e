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

# Latch openings alone
# With every input settled at the rising edge no path borrows through a
# latch. The constraint still allows each opening its bound plus the late
# part of en's setup window.
set_input_delay -clock clk -max 0 [get_ports {en we addr[*] din[*]}]
set report [open $::env(REPORTS_DIR)/opening_slack.rpt w]
puts $report "opening_slack_slow = [format %.4f [worst_slack -max -corner slow]]"
close $report
