# Full-code DNL and INL from the transition levels that the model's sweep prints

namespace eval ::model_linearity {
    variable codes 1024
}

proc ::model_linearity::Fail {kind message} {
    return -code error -errorcode [list MODEL_LINEARITY $kind] $message
}

# Transition levels from "transition K VOLTS" lines, as a list indexed by code (code 0 has none)
proc ::model_linearity::read_transitions {file} {
    variable codes
    if {![file isfile $file]} {
        Fail missing "$file: no such file"
    }
    set in [open $file]
    set text [read $in]
    close $in
    set levels [lrepeat $codes {}]
    foreach line [split $text \n] {
        if {![string match transition* $line]} continue
        if {![regexp {^transition ([0-9]+) ([-+0-9.eE]+)$} $line -> code volts]
                || ![string is double -strict $volts] || $code < 1 || $code >= $codes} {
            Fail garbled "$file: garbled line \"$line\""
        }
        if {[lindex $levels $code] ne ""} {
            Fail garbled "$file: code $code given twice"
        }
        lset levels $code [expr {double($volts)}]
    }
    for {set k 1} {$k < $codes} {incr k} {
        if {[lindex $levels $k] eq ""} {
            Fail truncated "$file: no transition for code $k"
        }
    }
    return $levels
}

# DNL and INL of each code against the end-point line over the ramp's own transitions
# Inputs up to the release level read 0, and one just above it reads the code that the
# comparator's delay gives, so that code and any below it share the release level as their
# lower transition. That first code is cut short by the fraction of a clock in the delay,
# so the line starts at the transition above it, and its width is reported on its own.
proc ::model_linearity::measure {levels} {
    variable codes
    set top [expr {$codes - 1}]
    set release [lindex $levels 1]
    set rough [expr {([lindex $levels $top] - $release) / ($top - 1)}]
    if {!($rough > 0)} {
        Fail order "transitions do not rise from code 1 to code $top"
    }
    set first 1
    while {$first < $top && [lindex $levels $first+1] - $release < 0.02 * $rough} {
        incr first
    }
    incr first
    set lsb [expr {([lindex $levels $top] - [lindex $levels $first]) / ($top - $first)}]
    if {!($lsb > 0)} {
        Fail order "transitions do not rise from code $first to code $top"
    }
    set rows {}
    set missing {}
    set dnl_worst 0.0
    set inl_worst 0.0
    for {set k 1} {$k < $codes} {incr k} {
        set level [lindex $levels $k]
        set inl [expr {($level - [lindex $levels $first]) / $lsb - ($k - $first)}]
        set dnl {}
        if {$k < $top} {
            set dnl [expr {([lindex $levels $k+1] - $level) / $lsb - 1.0}]
            if {$dnl <= -0.99} {
                lappend missing $k
            }
        }
        if {$k >= $first} {
            if {$dnl ne "" && abs($dnl) > abs($dnl_worst)} {
                set dnl_worst $dnl
            }
            if {abs($inl) > abs($inl_worst)} {
                set inl_worst $inl
            }
        }
        lappend rows [list $k $level $dnl $inl]
    }
    set width [expr {([lindex $levels $first] - [lindex $levels $first-1]) / $lsb}]
    dict create lsb_v $lsb rows $rows missing $missing dnl_worst $dnl_worst inl_worst $inl_worst \
        first_code [expr {$first - 1}] first_width $width
}

# The table, one code a line
proc ::model_linearity::table {result} {
    set lines [list "# code transition_v dnl_lsb inl_lsb" "0 - - -"]
    foreach row [dict get $result rows] {
        lassign $row k level dnl inl
        if {$dnl ne ""} {
            set dnl [format %.4f $dnl]
        } else {
            set dnl -
        }
        if {abs($inl) < 5e-5} {
            set inl 0.0
        }
        lappend lines [format "%d %.7f %s %.4f" $k $level $dnl $inl]
    }
    join $lines \n
}

# Command: transitions file and table file; prints the worst figures
proc ::model_linearity::main {argv} {
    if {[llength $argv] != 2} {
        Fail usage "usage: model_linearity.tcl TRANSITIONS TABLE"
    }
    lassign $argv source target
    set result [measure [read_transitions $source]]
    set out [open $target w]
    puts $out [table $result]
    close $out
    format "dnl_worst_lsb = %.4f\ninl_worst_lsb = %.4f\nlsb_mv = %.5f\nmissing_codes = %s\nfirst_code = %d\nfirst_code_width_lsb = %.3f" \
        [dict get $result dnl_worst] [dict get $result inl_worst] \
        [expr {[dict get $result lsb_v] * 1e3}] [join [dict get $result missing] ,] \
        [dict get $result first_code] [dict get $result first_width]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::model_linearity::main $::argv} message]} {
        puts stderr "model_linearity: $message"
        exit 1
    }
    puts $message
}
