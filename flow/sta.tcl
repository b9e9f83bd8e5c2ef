# Routed sequencer timed at one corner, with the flow's own extraction
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Paths and checks, for reading
set paths [file rootname $::env(FLOW_REPORT)]_paths.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
check_setup -verbose >> $paths

# Figures
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $report "max_slew_violations [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations [sta::max_fanout_violation_count]"
close $report
