# Cases for our own measurement of LU.b and the wide-metal spacing

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::layout_rules_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. meas layout_rules.py]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        layout_rules_test.[pid].[clock clicks]]
    file mkdir $tmp
    exec $python [file join $here cases layout_rule_cases.py] $tmp
}

# Exit code and report of the rule script on one case
proc ::layout_rules_test::run {name} {
    variable python
    variable script
    variable tmp
    set code [catch {exec $python $script [file join $tmp $name.gds] 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status ne "CHILDSTATUS"} {
        error "rule script did not run: $output"
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

proc ::layout_rules_test::farthest {output} {
    if {![regexp {farthest N\+ from a substrate tie: ([0-9.]+|none|no tie)} $output -> value]} {
        error "no LU.b line in: $output"
    }
    return $value
}

proc ::layout_rules_test::violations {output rule} {
    if {![regexp "$rule\[^\n\]*\[:,\] (\[0-9\]+) violations" $output -> count]} {
        error "no line for $rule in: $output"
    }
    return $count
}

# LU.b

test tie-near {N+ whose far end lies 18.5 um from the tie passes} -body {
    lassign [::layout_rules_test::run tie_near] code output
    list $code [::layout_rules_test::farthest $output]
} -result {0 18.50}

test tie-far {N+ that touches the tie's reach but ends 21 um away fails} -body {
    lassign [::layout_rules_test::run tie_far] code output
    list $code [::layout_rules_test::farthest $output] [::layout_rules_test::violations $output LU.b]
} -result {1 21.00 1}

test tie-missing {N+ with no tie at all fails} -body {
    lassign [::layout_rules_test::run tie_missing] code output
    list $code [::layout_rules_test::farthest $output]
} -result {1 {no tie}}

test tie-uncontacted {a pSD island with no contact is no tie} -body {
    lassign [::layout_rules_test::run tie_uncontacted] code output
    list $code [::layout_rules_test::farthest $output]
} -result {1 {no tie}}

test tie-well {N+ inside an n-well is not held to the rule} -body {
    lassign [::layout_rules_test::run tie_well] code output
    list $code [::layout_rules_test::farthest $output]
} -result {0 none}

test tie-worst-either-order {the farther of two strips is reported, whichever is drawn first} -body {
    lassign [::layout_rules_test::run tie_two_strips] code first
    lassign [::layout_rules_test::run tie_two_strips_swapped] code second
    list [::layout_rules_test::farthest $first] [::layout_rules_test::farthest $second]
} -result {15.01 15.01}

# Wide metal

test metal2-clear {0.25 um beside a 0.5 um Metal2 line passes} -body {
    lassign [::layout_rules_test::run metal2_wide_clear] code output
    list $code [::layout_rules_test::violations $output {Metal2 space 0.24}]
} -result {0 0}

test metal2-close {0.22 um beside a 0.5 um Metal2 line fails} -body {
    lassign [::layout_rules_test::run metal2_wide_close] code output
    list $code [::layout_rules_test::violations $output {Metal2 space 0.24}]
} -result {1 1}

test metal2-close-swapped {the wide line drawn above the narrow one fails too} -body {
    lassign [::layout_rules_test::run metal2_wide_close_swapped] code output
    list $code [::layout_rules_test::violations $output {Metal2 space 0.24}]
} -result {1 1}

test metal2-short-run {0.22 um over a 0.8 um run passes} -body {
    lassign [::layout_rules_test::run metal2_short_run] code output
    list $code [::layout_rules_test::violations $output {Metal2 space 0.24}]
} -result {0 0}

test metal2-not-wide {a line of exactly 0.39 um is not wide} -body {
    lassign [::layout_rules_test::run metal2_not_wide] code output
    list $code [::layout_rules_test::violations $output {Metal2 space 0.24}]
} -result {0 0}

test metal1-clear {0.22 um beside a 0.31 um Metal1 line passes} -body {
    lassign [::layout_rules_test::run metal1_wide_clear] code output
    list $code [::layout_rules_test::violations $output {Metal1 space 0.22}]
} -result {0 0}

test metal1-close {0.2 um beside a 0.31 um Metal1 line fails} -body {
    lassign [::layout_rules_test::run metal1_wide_close] code output
    list $code [::layout_rules_test::violations $output {Metal1 space 0.22}]
} -result {1 1}

test metal3-very-wide-clear {0.6 um beside an 11 um line over 12 um passes} -body {
    lassign [::layout_rules_test::run metal3_very_wide_clear] code output
    list $code [::layout_rules_test::violations $output {Metal3 space 0.6}]
} -result {0 0}

test metal3-very-wide-close {0.5 um beside an 11 um line over 12 um fails} -body {
    lassign [::layout_rules_test::run metal3_very_wide_close] code output
    list $code [::layout_rules_test::violations $output {Metal3 space 0.6}]
} -result {1 1}

test topmetal2-clear {5 um beside a 6 um TopMetal2 line over 60 um passes} -body {
    lassign [::layout_rules_test::run topmetal2_wide_clear] code output
    list $code [::layout_rules_test::violations $output {TopMetal2 space 5}]
} -result {0 0}

test topmetal2-close {4 um beside a 6 um TopMetal2 line over 60 um fails} -body {
    lassign [::layout_rules_test::run topmetal2_wide_close] code output
    list $code [::layout_rules_test::violations $output {TopMetal2 space 5}]
} -result {1 1}

# Inputs that must fail

test missing-file {a missing GDS fails with its own code} -body {
    lindex [::layout_rules_test::run no_such_case] 0
} -result 2

test garbled-file {a file that is no GDS fails with its own code} -setup {
    set channel [open [file join $::layout_rules_test::tmp garbled.gds] w]
    puts $channel "this is not a stream file"
    close $channel
} -body {
    lindex [::layout_rules_test::run garbled] 0
} -result 2

file delete -force $::layout_rules_test::tmp
cleanupTests
