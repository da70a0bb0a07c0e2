# Cases for the converter's transfer measurement

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::transfer_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. meas transfer.tcl]
    variable cases [file join $here cases]
}
source $::transfer_test::script

# The figures of a case file, rounded to six decimals
proc ::transfer_test::figures {file} {
    variable cases
    set result [::transfer::measure [::transfer::read_codes [file join $cases $file] analog_code]]
    lmap name {inl_lsb inl_peak_lsb inl_peak_v inputs_in_range lowest_in_range_v highest_in_range_v
            saturation_v saturation_extrapolated} {
        format %.6f [dict get $result $name]
    }
}

# Named figures of a case file from the whole analysis, rounded to six decimals
proc ::transfer_test::named {file names} {
    variable cases
    set result [::transfer::analyse [file join $cases $file]]
    lmap name $names {format %.6f [dict get $result $name]}
}

# The error code and message of a failing measurement
proc ::transfer_test::failure {script} {
    if {![catch {uplevel 1 $script} message options]} {return "no error"}
    list [dict get $options -errorcode] $message
}

# A straight transfer's peak lies wherever rounding puts it, so its sign and place are not compared.
test transfer-straight {a straight transfer has no INL, and saturates between 0.45 and 0.5 V} -body {
    lreplace [::transfer_test::figures transfer_straight.txt] 1 2
} -result {0.000000 9.000000 0.105000 0.450000 0.454340 0.000000}

test transfer-unsaturated {with no input at 1023 the whole range counts and saturation is extrapolated} -body {
    lreplace [::transfer_test::figures transfer_unsaturated.txt] 1 2
} -result {0.000000 10.000000 0.105000 0.500000 0.556027 1.000000}

test transfer-bow-up {a bow of +0.4 LSB in the middle reads +0.4 at 0.3 V} -body {
    ::transfer_test::figures transfer_bow_up.txt
} -result {0.400000 0.400000 0.300000 9.000000 0.105000 0.450000 0.454340 0.000000}

test transfer-bow-down {the same bow reversed reads -0.4 at 0.3 V} -body {
    ::transfer_test::figures transfer_bow_down.txt
} -result {0.400000 -0.400000 0.300000 9.000000 0.105000 0.450000 0.454340 0.000000}

test transfer-worst-first {the larger of two unequal errors comes first} -body {
    lrange [::transfer_test::figures transfer_worst_first.txt] 0 2
} -result {0.600000 0.600000 0.200000}

test transfer-worst-last {the larger of two unequal errors comes last} -body {
    lrange [::transfer_test::figures transfer_worst_last.txt] 0 2
} -result {0.600000 -0.600000 0.400000}

test transfer-missing {an input that the run never printed fails} -body {
    ::transfer_test::failure {
        ::transfer::read_codes [file join $::transfer_test::cases transfer_missing.txt] analog_code
    }
} -match glob -result {{TRANSFER missing} {*transfer_missing.txt prints no analog_code_0300}}

test transfer-garbled {a code printed as nan fails} -body {
    ::transfer_test::failure {
        ::transfer::read_codes [file join $::transfer_test::cases transfer_garbled.txt] analog_code
    }
} -match glob -result {{TRANSFER garbled} {*prints analog_code_0300 as "nan" (garbled)}}

test transfer-no-file {a run that left no log fails} -body {
    ::transfer_test::failure {
        ::transfer::read_codes [file join $::transfer_test::cases transfer_absent.txt] analog_code
    }
} -match glob -result {{TRANSFER missing} {*transfer_absent.txt: no such file}}

test transfer-falling {a code that falls as the input rises fails} -body {
    ::transfer_test::failure {::transfer_test::figures transfer_falling.txt}
} -result {{TRANSFER falling} {the code falls from 434.5 at 0.250 V to 0 at 0.300 V}}

test transfer-too-few {fewer than three inputs in range fail} -body {
    ::transfer_test::failure {
        ::transfer::measure {0100 0 0150 100.5 0200 1023.5 0250 1100}
    }
} -result {{TRANSFER range} {1 inputs convert in range, need 3}}

test transfer-split {crossing and delay parts peak apart and add up to the INL at its peak} -body {
    ::transfer_test::named transfer_split.txt {crossing_inl_lsb delay_inl_lsb crossing_at_peak_lsb
        delay_at_peak_lsb inl_peak_lsb inl_peak_v}
} -result {0.300000 0.250000 0.300000 -0.080508 0.219492 0.200000}

test transfer-split-crossing {a bow in the crossings alone leaves the delay part at 0} -body {
    ::transfer_test::named transfer_bow_down.txt {crossing_inl_lsb delay_inl_lsb crossing_at_peak_lsb delay_at_peak_lsb}
} -result {0.400000 0.000000 -0.400000 0.000000}

test transfer-delay {the delay's largest value and spread count the inputs in range alone} -body {
    ::transfer_test::named transfer_split.txt {delay_max_ns delay_spread_ns}
} -result {200.000000 25.000000}

test transfer-currents {vin's current of largest magnitude in range, before and through the trip, with its sign} -body {
    ::transfer_test::named transfer_currents.txt {input_current_before_na input_current_through_na}
} -result {-1.600000 4.200000}

test transfer-delay-missing {a delay that the run never printed fails} -body {
    ::transfer_test::failure {
        ::transfer::analyse [file join $::transfer_test::cases transfer_delay_missing.txt]
    }
} -match glob -result {{TRANSFER missing} {*transfer_delay_missing.txt prints no delay_ns_0300}}

test transfer-current-garbled {a current printed as -inf fails} -body {
    ::transfer_test::failure {
        ::transfer::analyse [file join $::transfer_test::cases transfer_current_garbled.txt]
    }
} -match glob -result {{TRANSFER garbled} {*prints current_through_na_0250 as "-inf" (garbled)}}

test transfer-crossing-garbled {a crossing and delay that do not add up to their code fail} -body {
    ::transfer_test::failure {
        ::transfer::analyse [file join $::transfer_test::cases transfer_crossing_garbled.txt]
    }
} -result {{TRANSFER garbled} {crossing 289 plus delay 200 ns is no analog code 290.5 at 0.200 V (garbled)}}

test transfer-ideal {the ideal codes count one LSB a code from 0.1 V and stop at 1023} -body {
    lmap name $::transfer::names {::transfer::ideal $name}
} -result {0 12 64 128 256 384 512 640 768 896 1023}

test transfer-table {the table holds each input's codes, its INL and why it has none} -body {
    set codes [::transfer::read_codes [file join $::transfer_test::cases transfer_bow_up.txt] analog_code]
    set model [::transfer::read_codes [file join $::transfer_test::cases transfer_model.txt] code]
    set lines [split [::transfer::table $codes $model [::transfer::measure $codes]] \n]
    list [regexp -all -inline {\S+} [lindex $lines 0]] [regexp -all -inline {\S+} [lindex $lines 1]] \
        [regexp -all -inline {\S+} [lindex $lines 7]] [regexp -all -inline {\S+} [lindex $lines 11]]
} -result {{input_v analog_code ideal_code model_code inl_lsb note} {0.100 0.00 0 0 - reads 0} {0.300 578.90 512 578 +0.400} {0.500 1154.50 1023 1023 - saturates}}

test transfer-model-garbled {a model code that is no whole code fails} -body {
    set codes [::transfer::read_codes [file join $::transfer_test::cases transfer_straight.txt] analog_code]
    set model [::transfer::read_codes [file join $::transfer_test::cases transfer_model_garbled.txt] code]
    ::transfer_test::failure {::transfer::table $codes $model [::transfer::measure $codes]}
} -result {{TRANSFER garbled} {model code 290.5 at 0.2 V is no code of 0 to 1023 (garbled)}}

test transfer-command {the command prints the corner, the table and the figures} -body {
    set text [exec tclsh $::transfer_test::script -corner tt \
        -model [file join $::transfer_test::cases transfer_model.txt] \
        [file join $::transfer_test::cases transfer_straight.txt]]
    set lines [split $text \n]
    list [lindex $lines 0] [llength $lines] [lsearch -inline $lines saturation_v*] [lindex $lines end]
} -result {{Transfer at tt} 29 {saturation_v = 0.45434} {input_current_through_na = -3.5}}

test transfer-command-fails {the command exits 1 with one line on a garbled log} -body {
    list [catch {exec tclsh $::transfer_test::script \
        [file join $::transfer_test::cases transfer_garbled.txt]} message] [llength [split $message \n]]
} -result {1 1}

cleanupTests
