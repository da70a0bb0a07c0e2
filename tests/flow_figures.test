# Cases for the flow bench's figures

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::flow_figures_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. flow figures.tcl]
    variable cases [file join $here cases flow]
}
source $::flow_figures_test::script

proc ::flow_figures_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# The command's exit code, stdout and stderr
proc ::flow_figures_test::run {timing route gates} {
    variable script
    set code [catch {exec [info nameofexecutable] $script [case $timing] [case $route] \
        [case $gates] 2> [file join [temporaryDirectory] flow_figures.err]} output]
    set channel [open [file join [temporaryDirectory] flow_figures.err]]
    set errors [read -nonewline $channel]
    close $channel
    file delete [file join [temporaryDirectory] flow_figures.err]
    return [list $code $output $errors]
}

# Slacks

test flow_figures-1.1 {worst setup and hold over the two corners} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_good.txt]
} -result {setup 9.567275 hold 0.111071}

test flow_figures-1.2 {negative slacks are kept} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_negative.txt]
} -result {setup -0.25 hold -0.0004}

test flow_figures-1.3 {a corner missing} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_no_fast_hold.txt]
} -returnCodes error -match glob -result {*has no hold slack at fast}

test flow_figures-1.4 {an untimed 1e30 slack} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_untimed.txt]
} -returnCodes error -match glob -result {*line 1 has no finite slack*}

test flow_figures-1.5 {a slack given twice} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_twice.txt]
} -returnCodes error -match glob -result {*gives the hold slack at fast twice}

test flow_figures-1.6 {a line with a unit} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not a slack*}

test flow_figures-1.7 {nan} -body {
    ::flow_figures::slacks [::flow_figures_test::case timing_nan.txt]
} -returnCodes error -match glob -result {*line 2 has no finite slack*}

test flow_figures-1.8 {a missing report} -body {
    ::flow_figures::slacks [::flow_figures_test::case no_such_timing.txt]
} -returnCodes error -match glob -result {timing report * cannot be read}

test flow_figures-1.9 {rounded down, so a miss of a fraction of a ps stays negative} -body {
    list [::flow_figures::Slack -0.0004] [::flow_figures::Slack 0.1119] [::flow_figures::Slack 0]
} -result {-0.001 0.111 0.000}

# Route violations

test flow_figures-2.1 {a clean route} -body {
    ::flow_figures::violations [::flow_figures_test::case route_clean.rpt]
} -result 0

test flow_figures-2.2 {two violations} -body {
    ::flow_figures::violations [::flow_figures_test::case route_two.rpt]
} -result 2

test flow_figures-2.3 {a violation without its box} -body {
    ::flow_figures::violations [::flow_figures_test::case route_no_bbox.rpt]
} -returnCodes error -match glob -result {*the last violation has no bbox}

test flow_figures-2.4 {a line of another report} -body {
    ::flow_figures::violations [::flow_figures_test::case route_stray.rpt]
} -returnCodes error -match glob -result {*line 1 is not part of a violation*}

test flow_figures-2.5 {a missing report} -body {
    ::flow_figures::violations [::flow_figures_test::case no_such_route.rpt]
} -returnCodes error -match glob -result {violation report * cannot be read}

# Gate-level logic bench

test flow_figures-3.1 {a passing run} -body {
    ::flow_figures::gate_failures [::flow_figures_test::case gates_pass.txt]
} -result 0

test flow_figures-3.2 {a failing run} -body {
    ::flow_figures::gate_failures [::flow_figures_test::case gates_fail.txt]
} -result 1

test flow_figures-3.3 {delays not taken} -body {
    ::flow_figures::gate_failures [::flow_figures_test::case gates_sdf_error.txt]
} -returnCodes error -match glob -result {*did not take its delays*}

test flow_figures-3.4 {no count} -body {
    ::flow_figures::gate_failures [::flow_figures_test::case gates_no_count.txt]
} -returnCodes error -match glob -result {*has 0 lines "failures = N", not one}

test flow_figures-3.5 {two counts} -body {
    ::flow_figures::gate_failures [::flow_figures_test::case gates_twice.txt]
} -returnCodes error -match glob -result {*has 2 lines "failures = N", not one}

# The command

test flow_figures-4.1 {every figure, exit 0} -body {
    ::flow_figures_test::run timing_good.txt route_clean.rpt gates_pass.txt
} -result [list 0 "setup_slack_ns = 9.567\nhold_slack_ns = 0.111\nroute_violations = 0\ngate_failures = 0" {}]

test flow_figures-4.2 {an unreadable report: the other figures, its error, exit 1} -body {
    lassign [::flow_figures_test::run timing_good.txt route_no_bbox.rpt gates_pass.txt] \
        code output errors
    list $code [regexp {route_violations} $output] [regexp {gate_failures = 0} $output] \
        [regexp {no bbox} $errors]
} -result {1 0 1 1}

test flow_figures-4.3 {no arguments: usage, exit 1} -body {
    list [catch {exec [info nameofexecutable] $::flow_figures_test::script} message] \
        [string match usage:* $message]
} -result {1 1}

cleanupTests
