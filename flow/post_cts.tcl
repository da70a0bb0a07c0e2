# Port budgets against the built tree, then the timing repair that the flow skipped

set ::clock_tree_built 1
source $::env(RAMP_CTRL_SDC)
set_propagated_clock [all_clocks]

repair_timing_helper
detailed_placement
check_placement -verbose
