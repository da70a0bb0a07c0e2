# Cases for the model's full-code DNL and INL

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::model_linearity_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. meas model_linearity.tcl]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        model_linearity_test.[pid]]
    file mkdir $tmp
}
source $::model_linearity_test::script

# Transitions of an ideal 0.4 mV converter, with code 1 at the release level as in the model,
# and changes given as {code offset_in_lsb ...}
proc ::model_linearity_test::levels {changes} {
    set levels [list {} 0.1]
    for {set k 2} {$k < 1024} {incr k} {
        lappend levels [expr {0.1 + ($k - 2) * 0.4e-3}]
    }
    foreach {code offset} $changes {
        lset levels $code [expr {[lindex $levels $code] + $offset * 0.4e-3}]
    }
    return $levels
}

# A transitions file in the temporary folder
proc ::model_linearity_test::write {name text} {
    variable tmp
    set file [file join $tmp $name]
    set out [open $file w]
    puts -nonewline $out $text
    close $out
    return $file
}

proc ::model_linearity_test::file_of {levels} {
    set lines {}
    for {set k 1} {$k < 1024} {incr k} {
        lappend lines [format "transition %d %.9f" $k [lindex $levels $k]]
    }
    write transitions.txt "[join $lines \n]\nlsb_v 4e-4\n"
}

# A figure to three places, with no negative zero
proc ::model_linearity_test::places {x} {
    if {abs($x) < 5e-4} {
        return 0.000
    }
    format %.3f $x
}

proc ::model_linearity_test::worst {changes} {
    set result [::model_linearity::measure [levels $changes]]
    list [places [dict get $result dnl_worst]] [places [dict get $result inl_worst]]
}

# Code k's width changed by step LSB, and the next six codes' by -step/6 to make up for it
proc ::model_linearity_test::odd_code {k step} {
    set changes {}
    for {set i 1} {$i <= 6} {incr i} {
        lappend changes [expr {$k + $i}] [expr {$step * (7 - $i) / 6.0}]
    }
    return $changes
}

test ideal {an ideal converter: no DNL or INL, code 1 missing below the line} -body {
    set result [::model_linearity::measure [::model_linearity_test::levels {}]]
    list [format %.6f [expr {[dict get $result lsb_v] * 1e3}]] \
        [::model_linearity_test::places [dict get $result dnl_worst]] \
        [::model_linearity_test::places [dict get $result inl_worst]] [dict get $result missing]
} -result {0.400000 0.000 0.000 1}

test wide-code {code 500's upper edge 0.3 LSB late: +0.3 then -0.3 DNL, +0.3 INL at 501} -body {
    set result [::model_linearity::measure [::model_linearity_test::levels {501 0.3}]]
    set rows [dict get $result rows]
    list [format %.3f [lindex $rows 499 2]] [format %.3f [lindex $rows 500 2]] \
        [format %.3f [lindex $rows 500 3]] [format %.3f [dict get $result dnl_worst]]
} -result {0.300 -0.300 0.300 0.300}

test worst-order-1 {a narrow code before a wide one: the narrow one is the worst} -body {
    ::model_linearity_test::worst [concat [::model_linearity_test::odd_code 300 -0.6] \
        [::model_linearity_test::odd_code 700 0.4]]
} -result {-0.600 -0.600}

test worst-order-2 {a wide code before a narrow one: the narrow one is the worst} -body {
    ::model_linearity_test::worst [concat [::model_linearity_test::odd_code 300 0.4] \
        [::model_linearity_test::odd_code 700 -0.6]]
} -result {-0.600 -0.600}

test worst-positive {a wide code larger than a narrow one: the wide one is the worst} -body {
    ::model_linearity_test::worst [concat [::model_linearity_test::odd_code 300 -0.4] \
        [::model_linearity_test::odd_code 700 0.6]]
} -result {0.600 0.600}

test missing-code {two transitions at one level: a missing code} -body {
    dict get [::model_linearity::measure [::model_linearity_test::levels {600 1.0}]] missing
} -result {1 600}

# Transitions of a converter whose comparator delay is DELAY clocks, so the code read just
# above the release level is cut short by the fraction of a clock in the delay
proc ::model_linearity_test::delayed {delay} {
    set levels [list {}]
    for {set k 1} {$k < 1024} {incr k} {
        lappend levels [expr {0.1 + max(0.0, $k - $delay) * 0.4e-3}]
    }
    return $levels
}

proc ::model_linearity_test::first {levels} {
    set r [::model_linearity::measure $levels]
    list [dict get $r first_code] [format %.3f [dict get $r first_width]] \
        [format %.4f [dict get $r dnl_worst]] [format %.4f [dict get $r inl_worst]] \
        [dict get $r missing]
}

test first-code-2 {a delay of 2.5 clocks: code 2 half wide and left out, code 1 missing} -body {
    ::model_linearity_test::first [::model_linearity_test::delayed 2.5]
} -result {2 0.500 0.0000 0.0000 1}

test first-code-1 {a delay of 1.6 clocks: code 1 0.4 wide and left out, none missing} -body {
    ::model_linearity_test::first [::model_linearity_test::delayed 1.6]
} -result {1 0.400 0.0000 0.0000 {}}

test bow {a bow of 0.25 LSB at mid-scale is the INL} -body {
    set changes {}
    for {set k 3} {$k < 1023} {incr k} {
        lappend changes $k [expr {0.25 * sin(acos(-1) * ($k - 2) / 1021.0)}]
    }
    lindex [::model_linearity_test::worst $changes] 1
} -result {0.250}

test table {the table has every code and the command prints the worst figures} -body {
    set source [::model_linearity_test::file_of [::model_linearity_test::levels {400 0.5}]]
    set target [file join $::model_linearity_test::tmp table.txt]
    set output [exec [info nameofexecutable] $::model_linearity_test::script $source $target]
    set in [open $target]
    set lines [split [string trim [read $in]] \n]
    close $in
    list [llength $lines] [lindex $lines 1] [lindex $lines 400] [lindex $lines end] $output
} -result {1025 {0 - - -} {399 0.2588000 0.5000 0.0000} {1023 0.5084000 - 0.0000} {dnl_worst_lsb = 0.5000
inl_worst_lsb = 0.5000
lsb_mv = 0.40000
missing_codes = 1
first_code = 2
first_code_width_lsb = 1.000}}

test missing-file {a missing file fails} -body {
    ::model_linearity::read_transitions [file join $::model_linearity_test::tmp none.txt]
} -returnCodes error -match glob -result {*no such file}

test garbled {a garbled level fails} -body {
    ::model_linearity::read_transitions \
        [::model_linearity_test::write garbled.txt "transition 1 0.1\ntransition 2 nan\n"]
} -returnCodes error -match glob -result {*garbled line "transition 2 nan"}

test truncated {a sweep that stopped early fails} -body {
    ::model_linearity::read_transitions \
        [::model_linearity_test::write short.txt "transition 1 0.1\ntransition 2 0.1004\n"]
} -returnCodes error -match glob -result {*no transition for code 3}

test falling {transitions that fall fail} -body {
    set levels [::model_linearity_test::levels {}]
    lset levels 1023 0.05
    ::model_linearity::measure $levels
} -returnCodes error -match glob -result {transitions do not rise*}

test command-error {a bad file: one line on stderr, exit 1} -body {
    list [catch {exec [info nameofexecutable] $::model_linearity_test::script \
        [file join $::model_linearity_test::tmp none.txt] \
        [file join $::model_linearity_test::tmp out.txt]} message] $message
} -match glob -result {1 {model_linearity: *no such file}}

file delete -force $::model_linearity_test::tmp
cleanupTests
