# Worst slacks of the routed ramp_ctrl at each corner, and the slow corner's SDF
# Run through the flow's run target, which sets the corners, Liberty and results folder.

set timing_file $::env(FLOW_TIMING_FILE)
set sdf_file $::env(FLOW_SDF_FILE)
file delete $timing_file $sdf_file

# Corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

# Routed design
# The constraints go in before the extraction, since a load set after the SPEF
# is timed wrongly until the SPEF is read again.
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(RAMP_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Worst paths, for the log
check_setup -verbose
foreach corner $::env(CORNERS) {
    puts "Corner $corner"
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
}

# Slacks
set lines {}
foreach corner $::env(CORNERS) {
    lappend lines "$corner setup [sta::worst_slack -max -corner $corner]"
    lappend lines "$corner hold [sta::worst_slack -min -corner $corner]"
}

write_sdf -corner slow -divider / -no_timestamp $sdf_file

set partial $timing_file.partial
set out [open $partial w]
puts $out [join $lines \n]
close $out
file rename -force $partial $timing_file
