# Figures of the flow bench, from the final timing, the router's report and the gate-level run

package require Tcl 8.6

namespace eval ::flow_figures {
    variable corners {slow fast}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::flow_figures::Read {file what} {
    if {![file isfile $file] || [catch {open $file r} channel]} {
        error "$what $file cannot be read"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Worst setup and hold slack over the corners, from lines "CORNER setup|hold NS"
proc ::flow_figures::slacks {file} {
    variable corners
    variable number
    set found {}
    set row 0
    foreach line [split [Read $file "timing report"] \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> corner check value]
                || $corner ni $corners || $check ni {setup hold}} {
            error "$file line $row is not a slack: $line"
        }
        # OpenSTA reports 1e30 where no path is timed.
        if {![regexp $number $value] || abs($value) >= 1e6} {
            error "$file line $row has no finite slack: $line"
        }
        if {[dict exists $found $check $corner]} {
            error "$file gives the $check slack at $corner twice"
        }
        dict set found $check $corner $value
    }
    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $found $check $corner]} {
                error "$file has no $check slack at $corner"
            }
        }
        dict set worst $check [tcl::mathfunc::min {*}[dict values [dict get $found $check]]]
    }
    return $worst
}

# Entries of the detailed router's violation report. A clean route leaves it empty.
proc ::flow_figures::violations {file} {
    set count 0
    set open 0
    set row 0
    foreach line [split [Read $file "violation report"] \n] {
        incr row
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "$file: the violation above line $row has no bbox"
            }
            incr count
            set open 1
        } elseif {$open && [regexp {^\s+bbox = } $line]} {
            set open 0
        } elseif {!($count && [regexp {^\s+\S} $line])} {
            error "$file line $row is not part of a violation: $line"
        }
    }
    if {$open} {
        error "$file: the last violation has no bbox"
    }
    return $count
}

# The logic bench's "failures = N", once its delays were annotated without error
proc ::flow_figures::gate_failures {file} {
    set found {}
    foreach line [split [Read $file "gate-level log"] \n] {
        if {[regexp {^(SDF ERROR|VPI error|Error)} $line]} {
            error "$file: the gate-level run did not take its delays: $line"
        }
        if {[regexp {^failures = (.*)$} $line -> value]} {
            if {![regexp {^[0-9]+$} $value]} {
                error "$file: unreadable count: $line"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$file has [llength $found] lines \"failures = N\", not one"
    }
    return [lindex $found 0]
}

# Slacks are rounded down to the picosecond, so that one just below zero never reads 0.000.
proc ::flow_figures::Slack {value} {
    return [format %.3f [expr {floor($value * 1000.0 + 1e-6) / 1000.0}]]
}

# Prints every figure it can read; exits 1 if any could not be.
proc ::flow_figures::main {argv} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh flow/figures.tcl TIMING_REPORT VIOLATION_REPORT GATE_LOG"
        return 1
    }
    lassign $argv timing drc gates
    set failed 0
    if {[catch {slacks $timing} worst]} {
        puts stderr $worst
        set failed 1
    } else {
        puts "setup_slack_ns = [Slack [dict get $worst setup]]"
        puts "hold_slack_ns = [Slack [dict get $worst hold]]"
    }
    if {[catch {violations $drc} count]} {
        puts stderr $count
        set failed 1
    } else {
        puts "route_violations = $count"
    }
    if {[catch {gate_failures $gates} count]} {
        puts stderr $count
        set failed 1
    } else {
        puts "gate_failures = $count"
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [::flow_figures::main $::argv]
}
