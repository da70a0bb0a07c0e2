# Extracted coupling from rst_ramp into the nets whose charge reaches the ramp

namespace eval ::rst_coupling {
    # The ramp core's nets that rst_ramp must not reach: iref is vg inside the core.
    variable victims {ramp iref d_ref d_ramp}
    variable aggressor rst_ramp
    variable limit_ff 0.5

    variable scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18 m 1e-3}
    variable number_re {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$}
}

proc ::rst_coupling::Fail {message} {
    return -code error -errorcode {RST_COUPLING} $message
}

# A SPICE value with an optional scale letter, in farads.
proc ::rst_coupling::Farads {text} {
    variable scale
    variable number_re
    if {![regexp $number_re $text -> number suffix]} {
        Fail "unreadable capacitance \"$text\""
    }
    set letter [string tolower [string index $suffix 0]]
    if {$letter eq ""} {
        return [expr {double($number)}]
    }
    if {![dict exists $scale $letter]} {
        Fail "unknown scale in \"$text\""
    }
    return [expr {$number * [dict get $scale $letter]}]
}

# Coupling in fF from rst_ramp to each victim net, as a dict.
proc ::rst_coupling::measure {text} {
    variable victims
    variable aggressor
    set coupling [dict create]
    foreach net $victims {
        dict set coupling $net 0.0
    }

    # join continuation lines
    set lines {}
    foreach line [split [string map {\r ""} $text] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set seen_aggressor 0
    set capacitors 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {\**} [lindex $words 0]]} {
            continue
        }
        if {![llength $words] || ![string match -nocase c* [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {[string tolower $word] eq $aggressor} {
                    set seen_aggressor 1
                }
            }
            continue
        }
        if {[llength $words] < 4} {
            Fail "capacitor line with too few fields: $line"
        }
        incr capacitors
        lassign $words name first second value
        if {[string match -nocase c=* $value]} {
            set value [string range $value 2 end]
        }
        set farads [Farads $value]
        set first [string tolower $first]
        set second [string tolower $second]
        if {$first eq $aggressor || $second eq $aggressor} {
            set seen_aggressor 1
        }
        foreach {one other} [list $first $second $second $first] {
            if {$one eq $aggressor && [dict exists $coupling $other]} {
                dict set coupling $other [expr {[dict get $coupling $other] + $farads * 1e15}]
            }
        }
    }
    if {!$seen_aggressor} {
        Fail "the netlist has no net $aggressor"
    }
    if {!$capacitors} {
        Fail "the netlist has no capacitor, so it is no capacitance extraction"
    }
    return $coupling
}

proc ::rst_coupling::main {arguments} {
    variable victims
    if {[llength $arguments] != 1} {
        Fail "usage: rst_coupling.tcl NETLIST"
    }
    set file [lindex $arguments 0]
    if {[catch {open $file r} channel]} {
        Fail "$file: cannot be read"
    }
    set text [read $channel]
    close $channel
    set coupling [measure $text]
    set total 0.0
    foreach net $victims {
        set value [dict get $coupling $net]
        set total [expr {$total + $value}]
        puts [format "rst_to_%s_ff = %.4f" $net $value]
    }
    puts [format "rst_coupling_ff = %.4f" $total]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::rst_coupling::main $::argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
