# Cases for the extracted rst_ramp coupling

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::rst_coupling_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. meas rst_coupling.tcl]
    variable cases [file join $here cases]
}
source $::rst_coupling_test::script

proc ::rst_coupling_test::run {name} {
    variable script
    variable cases
    set code [catch {exec [info nameofexecutable] $script [file join $cases $name] 2>@1} output]
    return [list $code $output]
}

test known {each victim's coupling and the sum, in both node orders} -body {
    lassign [::rst_coupling_test::run coupling_known.spice] code output
    list $code $output
} -result {0 {rst_to_ramp_ff = 0.1200
rst_to_iref_ff = 0.0500
rst_to_d_ref_ff = 0.1000
rst_to_d_ramp_ff = 0.0200
rst_coupling_ff = 0.2900}}

test continued {a value on a continuation line is read} -body {
    lindex [::rst_coupling_test::run coupling_continued.spice] 1
} -match glob -result {rst_to_ramp_ff = 0.3000*rst_coupling_ff = 0.3000}

test garbled {an unreadable value fails} -body {
    ::rst_coupling_test::run coupling_garbled.spice
} -match glob -result {1 *unknown scale*}

test no-aggressor {a netlist without rst_ramp fails} -body {
    ::rst_coupling_test::run coupling_no_aggressor.spice
} -match glob -result {1 *no net rst_ramp*}

test empty {an empty file fails} -body {
    ::rst_coupling_test::run empty.dat
} -match glob -result {1 *no net rst_ramp*}

test missing {a missing netlist fails} -body {
    ::rst_coupling_test::run no_such_netlist.spice
} -match glob -result {1 *cannot be read*}

cleanupTests
