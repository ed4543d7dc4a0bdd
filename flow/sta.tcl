# ==============================================================================
# sta.tcl -- routed SAR logic timed at one corner
# ==============================================================================
# Run by flow/run.sh in openroad, with FLOW_LIB (that corner's Liberty alone),
# FLOW_ODB, FLOW_SPEF, FLOW_SDC, FLOW_CORNER and FLOW_REPORT set.
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_CORNER FLOW_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta.tcl: $name is not set" }
}

# design
suppress_message STA 1212
read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)

# constraints on the built tree
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1
set_timing_derate -early 0.95
set_timing_derate -late  1.05
# An SDC's set_load reaches the reduced nets only once the SPEF is read again.
read_spef $::env(FLOW_SPEF)

# report
set report $::env(FLOW_REPORT)
set handle [open $report w]
puts $handle "== corner $::env(FLOW_CORNER): [file tail $::env(FLOW_LIB)], derate -early 0.95 -late 1.05"
close $handle
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 4 >> $report
check_setup -verbose >> $report
report_tns -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
set handle [open $report a]
puts $handle "== end"
close $handle
