# ==============================================================================
# post_cts.tcl -- timing repair after the clock tree
# ==============================================================================
# Port budgets count from the built tree's mean arrival (at_mean_arrival in the
# SDC), so the SDC is read again before repairing.

# constraints on the built tree
set ::clock_tree_built 1
source $::env(WETGAP_SDC)
set_propagated_clock [all_clocks]

# setup and hold, both corners
estimate_parasitics -placement
repair_timing_helper

# legalise
if { [catch { detailed_placement } message] } {
  error "post_cts.tcl: detailed placement after timing repair failed: $message"
}
check_placement -verbose
