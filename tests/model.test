# Cases for the model bench's reading of its runs

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::model_test {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::model_test::here .. benches model model.tcl]

test figures-known {figures are read by name, the last line of a name counts} -body {
    ::model_bench::figures "Note: x\ncurrent_a = 1e-07\nrout_ohm = 1.5E+11\ncurrent_a = 1.0006E-07\n" \
        {current_a rout_ohm}
} -result {current_a 1.0006e-7 rout_ohm 150000000000.0}

test figures-missing {a figure that the run never printed fails} -body {
    ::model_bench::figures "delay_0125_ns = 201.8\n" {delay_0125_ns delay_0175_ns} delay.log
} -returnCodes error -result {delay.log prints no delay_0175_ns}

test figures-garbled {a figure printed as nan fails} -body {
    ::model_bench::figures "code_0125 = nan\n" {code_0125} conversion.log
} -returnCodes error -result {conversion.log prints code_0125 as "nan"}

test figures-prefix {a longer name that ends in the figure's name is not the figure} -body {
    ::model_bench::figures "model_code_0125 = 3\n" {code_0125}
} -returnCodes error -result {the log prints no code_0125}

test parameters {C is the current over the fitted slope, and td the mean of the two delays} -body {
    set result [::model_bench::parameters {current_a 1e-7 rout_ohm 8.6e10} \
        {slope_v_per_s 3906.25 release_v 1.7e-4} {delay_0125_ns 200.0 delay_0175_ns 220.0}]
    list [format %.4g [expr {[dict get $result CAPACITANCE] * 1e12}]] \
        [format %.4g [expr {[dict get $result DELAY] * 1e9}]] \
        [dict get $result CURRENT] [dict get $result ROUT] [dict get $result RELEASE]
} -result {25.6 210 1e-7 8.6e10 1.7e-4}

test parameters-sign {a ramp that falls fails} -body {
    ::model_bench::parameters {current_a 1e-7 rout_ohm 8.6e10} \
        {slope_v_per_s -3906.25 release_v 1.7e-4} {delay_0125_ns 200.0 delay_0175_ns 220.0}
} -returnCodes error -match glob -result {*must both be positive}

test difference-first {the largest gap is the first code's, model low} -body {
    ::model_bench::difference {code_0125 66 code_0150 130 code_0175 194} \
        {code_0125 63 code_0150 129 code_0175 195}
} -result 3

test difference-last {the largest gap is the last code's, model high} -body {
    ::model_bench::difference {code_0125 66 code_0150 130 code_0175 194} \
        {code_0125 65 code_0150 131 code_0175 198}
} -result 4

# A root with capitals, as a temporary folder often has, which ngspice would lowercase
test expand-cosim {includes inlined, and d_cosim's file reached through a link in the folder} -setup {
    set saved $::model_bench::root
    set here [pwd]
    set base [file join [temporaryDirectory] model_expand.[pid]]
    set ::model_bench::root [file join $base Root.CaseTest]
    file mkdir [file join $::model_bench::root build logic] [file join $base work]
    set out [open [file join $::model_bench::root build logic Ramp_Ctrl.vvp] w]
    puts $out vvp
    close $out
    set out [open [file join $::model_bench::root deck.sp] w]
    puts $out "title\n.include \$ROOT/logic.sp\n.end"
    close $out
    set out [open [file join $::model_bench::root logic.sp] w]
    puts $out ".model m d_cosim (simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/logic/Ramp_Ctrl.vvp\"\])"
    close $out
    cd [file join $base work]
} -body {
    set lines [::model_bench::expand deck.sp]
    list [lindex $lines 1] [file readlink cosim_ramp_ctrl.vvp] [file exists cosim_ramp_ctrl.vvp]
} -cleanup {
    cd $here
    file delete -force $base
    set ::model_bench::root $saved
} -result [list {.model m d_cosim (simulation="ivlng" sim_args=["./cosim_ramp_ctrl.vvp"])} \
    [file join [temporaryDirectory] model_expand.[pid] Root.CaseTest build logic Ramp_Ctrl.vvp] 1]

test expand-listed-cell {a cell that the corner's netlist defines is not included from its own file} -setup {
    set saved $::model_bench::root
    set had_netlist [info exists ::env(SIGNOFF_NETLIST)]
    if {$had_netlist} {set saved_netlist $::env(SIGNOFF_NETLIST)}
    set base [file join [temporaryDirectory] model_cells.[pid]]
    set ::model_bench::root $base
    file mkdir [file join $base cells]
    set out [open [file join $base deck.sp] w]
    puts $out "title\n.include \$ROOT/cells/adc_core.spice\n.include \$ROOT/cells/sialia_ramp.spice\n.end"
    close $out
    foreach cell {adc_core sialia_ramp} {
        set out [open [file join $base cells $cell.spice] w]
        puts $out ".subckt $cell a b\n.ends $cell"
        close $out
    }
    set out [open [file join $base netlist.spice] w]
    puts $out "* adc_core, extracted by Magic\n.subckt adc_core a b\n.ends adc_core"
    close $out
    set ::env(SIGNOFF_NETLIST) [file join $base netlist.spice]
    unset -nocomplain ::model_bench::netlist_cells
} -body {
    ::model_bench::expand deck.sp
} -cleanup {
    file delete -force $base
    set ::model_bench::root $saved
    if {$had_netlist} {set ::env(SIGNOFF_NETLIST) $saved_netlist} else {unset ::env(SIGNOFF_NETLIST)}
    unset -nocomplain ::model_bench::netlist_cells
} -result [list title {* adc_core from the corner's netlist} {.subckt sialia_ramp a b} {.ends sialia_ramp} {} .end {}]

cleanupTests
