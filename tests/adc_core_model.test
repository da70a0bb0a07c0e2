# Cases for the real-number model of adc_core against its own equation

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::adc_core_model_test {
    variable here [file dirname [file normalize [info script]]]
    variable clock 100e-9
}
source [file join $::adc_core_model_test::here .. benches model model.tcl]

# The model's codes for 0.125, 0.15 and 0.175 V, from the model bench in a folder of its own
proc ::adc_core_model_test::codes {parameters} {
    set here [pwd]
    set folder [file join [temporaryDirectory] adc_core_model.[pid]]
    file mkdir $folder
    cd $folder
    try {
        return [::model_bench::convert $parameters]
    } finally {
        cd $here
        file delete -force $folder
    }
}

# Clocks from release to the trip, from the ramp's equation
# v(t) = vstart + release + I Rout (1 - exp(-t / (Rout C))) crosses vin, and the trip
# follows td later. The conversions start from 0.1 V.
proc ::adc_core_model_test::clocks {parameters input} {
    variable clock
    dict with parameters {
        set rise [expr {$input - 0.1 - $RELEASE}]
        set crossing [expr {-$ROUT * $CAPACITANCE * log(1.0 - $rise / ($CURRENT * $ROUT))}]
    }
    return [expr {($crossing + [dict get $parameters DELAY]) / $clock}]
}

# Each code lies within one clock below the equation's count, as the clock's phase at the
# trip takes the fraction off. The result lists each input's code and count where it doesn't.
proc ::adc_core_model_test::check {parameters} {
    set misses {}
    dict for {name code} [codes $parameters] {
        scan [string range $name end-3 end] %d millivolts
        set input [expr {$millivolts / 1000.0}]
        set count [clocks $parameters $input]
        if {$code > $count || $code <= $count - 1.0} {
            lappend misses $name [format "%d against %.3f" [expr {int($code)}] $count]
        }
    }
    return $misses
}

test model-equation-nominal {nominal capacitor and 200 ns delay: each code is the equation's count} -body {
    ::adc_core_model_test::check {CURRENT 100e-9 CAPACITANCE 25.6e-12 ROUT 86e9 DELAY 200e-9
        RELEASE 0.17e-3}
} -result {}

test model-equation-large-capacitor {the capacitor 1.1 times nominal and a slow comparator} -body {
    ::adc_core_model_test::check {CURRENT 100e-9 CAPACITANCE 28.16e-12 ROUT 86e9 DELAY 270e-9
        RELEASE 0.2e-3}
} -result {}

test model-equation-small-capacitor {the capacitor 0.9 times nominal, a fast comparator and Rout of 40 GOhm} -body {
    ::adc_core_model_test::check {CURRENT 100e-9 CAPACITANCE 23.04e-12 ROUT 40e9 DELAY 170e-9
        RELEASE 0.15e-3}
} -result {}

test model-equation-current {a ramp current 10 % high shortens every count} -body {
    ::adc_core_model_test::check {CURRENT 110e-9 CAPACITANCE 25.6e-12 ROUT 86e9 DELAY 230e-9
        RELEASE 0.17e-3}
} -result {}

cleanupTests
