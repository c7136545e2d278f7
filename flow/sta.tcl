# Routed controller at one library corner, with its extracted parasitics
foreach name {CORNER LIBERTY NETLIST SPEF SDC REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "Error: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design column_ctrl
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# paths for the record
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report
