# Converter INL from the analog codes of the transfer bench, its crossing and delay parts, the
# comparator's delay, vin's current, and the input at which the code saturates

namespace eval ::transfer {
    variable names {0100 0105 0125 0150 0200 0250 0300 0350 0400 0450 0500}
    variable start 0.1
    variable lsb 0.390625e-3
    variable full_scale 1023
    variable least_in_range 3
    variable clock_ns 100.0
    # An analog code that differs from its crossing code plus its delay by more than this many
    # clocks is garbled. The bench prints nine digits.
    variable sum_tolerance 1e-3
    variable figures {inl_lsb inl_peak_lsb inl_peak_v inputs_in_range lowest_in_range_v
        highest_in_range_v saturation_v saturation_extrapolated
        crossing_inl_lsb delay_inl_lsb crossing_at_peak_lsb delay_at_peak_lsb
        delay_max_ns delay_spread_ns input_current_before_na input_current_through_na}
    variable usage "usage: transfer.tcl ?-model FILE? ?-corner NAME? ?FILE?"
    # A plain decimal number as ngspice and Icarus write it: no nan, inf or hex.
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Raise the measurement's error: one line, errorcode {TRANSFER kind}.
proc ::transfer::Fail {kind message} {
    return -code error -errorcode [list TRANSFER $kind] [string map {\n " " \r " "} $message]
}

# The input of a name, in V: 0150 is 0.150 V.
proc ::transfer::volts {name} {
    expr {[scan $name %d] / 1000.0}
}

# The numbers that file prints as "PREFIX_NAME = number", a dict by input name. Every input of
# wanted (by default all) must be there, and the last line of a name counts.
proc ::transfer::read_codes {file prefix {wanted {}}} {
    variable names
    variable number_re
    if {![llength $wanted]} {set wanted $names}
    if {![file isfile $file]} {Fail missing "$file: no such file"}
    if {[catch {set channel [open $file r]; try {read $channel} finally {close $channel}} text]} {
        Fail missing "$file: cannot read: $text"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^${prefix}_(\[0-9\]{4})\\s*=(.*)\$" $line -> name value]} {
            dict set found $name [string trim $value]
        }
    }
    set codes {}
    foreach name $wanted {
        if {![dict exists $found $name]} {Fail missing "$file prints no ${prefix}_$name"}
        set value [dict get $found $name]
        if {![regexp $number_re $value] || !(abs([scan $value %g]) < 1e300)} {
            Fail garbled "$file prints ${prefix}_$name as \"$value\" (garbled)"
        }
        dict set codes $name [scan $value %g]
    }
    return $codes
}

# The ideal converter's code for an input: one LSB a code from the start level, within 0 to 1023.
proc ::transfer::ideal {name} {
    variable start
    variable lsb
    variable full_scale
    set code [expr {int(floor(([volts $name] - $start) / $lsb + 1e-6))}]
    expr {min(max($code, 0), $full_scale)}
}

# Each value's distance from the line through those of the first and last names, a dict by
# name, with 0 at both ends.
proc ::transfer::endpoint_errors {values names} {
    set low [lindex $names 0]
    set high [lindex $names end]
    set slope [expr {([dict get $values $high] - [dict get $values $low]) / ([volts $high] - [volts $low])}]
    set errors {}
    foreach name $names {
        set line [expr {[dict get $values $low] + $slope * ([volts $name] - [volts $low])}]
        dict set errors $name [expr {$name in [list $low $high] ? 0.0 : [dict get $values $name] - $line}]
    }
    return $errors
}

# The name of the value of largest magnitude in a dict, the first of equal ones.
proc ::transfer::largest {values} {
    lassign {{} -1.0} found worst
    dict for {name value} $values {
        if {abs($value) > $worst} {lassign [list $name [expr {abs($value)}]] found worst}
    }
    return $found
}

# An input converts in range when its analog code lies above 0 and below 1023. A code of 0 is
# a comparator already high at the release, and from 1023 on the logic's code saturates.
# The INL of each such input is its analog code less the line through the lowest and highest
# of them, in LSB, positive where the trip comes late. The code saturates where the analog
# code reaches 1023, found between the two inputs around it, or past the highest input from
# the line through the two highest when none reaches it.
#
# Measure a dict of analog codes by input name. Returns the printed figures, inl, a dict of the
# INL by the names that convert in range, and peak, the name where it is largest.
proc ::transfer::measure {codes} {
    variable full_scale
    variable least_in_range
    set names [lsort -command {apply {{a b} {expr {[scan $a %d] - [scan $b %d]}}}} [dict keys $codes]]
    if {[llength $names] < 2} {Fail missing "[llength $names] inputs, need at least 2"}

    # Codes rise with the input
    set previous {}
    foreach name $names {
        set code [dict get $codes $name]
        if {$code < 0} {Fail garbled [format "negative code %.6g at %.3f V (garbled)" $code [volts $name]]}
        if {$previous ne "" && $code < [dict get $codes $previous]} {
            Fail falling [format "the code falls from %.6g at %.3f V to %.6g at %.3f V" \
                [dict get $codes $previous] [volts $previous] $code [volts $name]]
        }
        set previous $name
    }

    # Inputs in range and their INL
    set range [lmap name $names {
        set code [dict get $codes $name]
        if {$code <= 0 || $code >= $full_scale} continue
        set name
    }]
    if {[llength $range] < $least_in_range} {
        Fail range "[llength $range] inputs convert in range, need $least_in_range"
    }
    set low [lindex $range 0]
    set high [lindex $range end]
    set inl [endpoint_errors $codes $range]
    set peak_name [largest $inl]
    set peak [dict get $inl $peak_name]

    # Saturation
    set extrapolated 1
    lassign [lrange $range end-1 end] below above
    foreach name [lrange $names 0 end-1] next [lrange $names 1 end] {
        if {[dict get $codes $name] < $full_scale && [dict get $codes $next] >= $full_scale} {
            lassign [list $name $next 0] below above extrapolated
            break
        }
    }
    set code_below [dict get $codes $below]
    set saturation [expr {[volts $below] + ($full_scale - $code_below) \
        / ([dict get $codes $above] - $code_below) * ([volts $above] - [volts $below])}]

    return [dict create inl_lsb [expr {abs($peak)}] inl_peak_lsb $peak inl_peak_v [volts $peak_name] \
        inputs_in_range [llength $range] lowest_in_range_v [volts $low] \
        highest_in_range_v [volts $high] saturation_v $saturation \
        saturation_extrapolated $extrapolated inl $inl peak $peak_name]
}

# Each analog code is the ramp's crossing of its input in clocks plus the comparator's delay
# after it. The crossing part of the INL is the INL of the crossing codes alone, and the delay
# part that of the delays in clocks alone, each against its own end-point line over the inputs
# in range, so the two parts add up to the converter's INL at every input.
#
# Takes the analog codes, measure's result, and the crossing codes and the delays in ns, dicts
# by name that hold at least the inputs in range. Returns the parts' figures and the delay's.
proc ::transfer::parts {codes result crossings delays} {
    variable clock_ns
    variable sum_tolerance
    set range [dict keys [dict get $result inl]]

    # Code, crossing and delay agree
    set clocks {}
    foreach name $range {
        set sum [expr {[dict get $crossings $name] + [dict get $delays $name] / $clock_ns}]
        if {abs($sum - [dict get $codes $name]) > $sum_tolerance} {
            Fail garbled [format "crossing %.6g plus delay %.6g ns is no analog code %.6g at %.3f V (garbled)" \
                [dict get $crossings $name] [dict get $delays $name] [dict get $codes $name] [volts $name]]
        }
        dict set clocks $name [expr {[dict get $delays $name] / $clock_ns}]
    }

    # Parts of the INL
    set crossing_inl [endpoint_errors $crossings $range]
    set delay_inl [endpoint_errors $clocks $range]
    set peak [dict get $result peak]

    # Delay over the range
    set in_range [lmap name $range {dict get $delays $name}]
    set longest [tcl::mathfunc::max {*}$in_range]
    set shortest [tcl::mathfunc::min {*}$in_range]

    dict create crossing_inl_lsb [expr {abs([dict get $crossing_inl [largest $crossing_inl]])}] \
        delay_inl_lsb [expr {abs([dict get $delay_inl [largest $delay_inl]])}] \
        crossing_at_peak_lsb [dict get $crossing_inl $peak] delay_at_peak_lsb [dict get $delay_inl $peak] \
        delay_max_ns $longest delay_spread_ns [expr {$longest - $shortest}]
}

# vin's current into the pin over the inputs in range, from dicts by name in nA: the average
# before each crossing and the largest excursion through each trip. Returns each of largest
# magnitude, with its sign.
proc ::transfer::currents {result before through} {
    set range [dict keys [dict get $result inl]]
    set before [dict filter $before script {name value} {expr {$name in $range}}]
    set through [dict filter $through script {name value} {expr {$name in $range}}]
    dict create input_current_before_na [dict get $before [largest $before]] \
        input_current_through_na [dict get $through [largest $through]]
}

# Everything that the bench's log gives, a dict as from measure with the figures of parts and
# currents added.
proc ::transfer::analyse {file} {
    set codes [read_codes $file analog_code]
    set result [measure $codes]
    set range [dict keys [dict get $result inl]]
    dict merge $result \
        [parts $codes $result [read_codes $file crossing_code $range] [read_codes $file delay_ns $range]] \
        [currents $result [read_codes $file current_before_na $range] [read_codes $file current_through_na $range]]
}

# The table of one corner: each input with its analog, ideal and model codes and its INL.
proc ::transfer::table {codes model result} {
    variable full_scale
    set lines [list [format "%-8s %12s %11s %11s %8s  %s" input_v analog_code ideal_code model_code inl_lsb note]]
    foreach name [dict keys $codes] {
        set model_code [dict get $model $name]
        if {$model_code != int($model_code) || $model_code < 0 || $model_code > $full_scale} {
            Fail garbled "model code $model_code at [volts $name] V is no code of 0 to $full_scale (garbled)"
        }
        set code [dict get $codes $name]
        set inl -
        set note {}
        if {[dict exists $result inl $name]} {
            set inl [format %+.3f [dict get $result inl $name]]
        } elseif {$code <= 0} {
            set note "reads 0"
        } else {
            set note saturates
        }
        lappend lines [string trimright [format "%-8.3f %12.2f %11d %11d %8s  %s" \
            [volts $name] $code [ideal $name] [expr {int($model_code)}] $inl $note]]
    }
    join $lines \n
}

# The printed lines, `name = number`, for a dict from measure.
proc ::transfer::format_figures {result} {
    variable figures
    join [lmap name $figures {format "%s = %.6g" $name [dict get $result $name]}] \n
}

# The command: the figures, and with -model the corner's table above them.
proc ::transfer::main {argv} {
    variable usage
    lassign {{} {} {}} model corner files
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        if {$argument ni {-model -corner}} {
            if {[string match -* $argument]} {Fail usage "unknown option \"$argument\"; $usage"}
            lappend files $argument
            continue
        }
        if {[incr i] == [llength $argv]} {Fail usage "$argument wants a value; $usage"}
        set [string range $argument 1 end] [lindex $argv $i]
    }
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {[llength $files] > 1} {Fail usage "one FILE at most; $usage"}
    if {![llength $files] && $folder eq ""} {Fail usage "no FILE given and SIGNOFF_DIR is not set; $usage"}
    set file [expr {[llength $files] ? [lindex $files 0] : [file join $folder run.log]}]

    set result [analyse $file]
    set text [format_figures $result]
    if {$model ne ""} {
        set text [table [read_codes $file analog_code] [read_codes $model code] $result]\n$text
        if {$corner ne ""} {set text "Transfer at $corner\n$text"}
    }
    return $text
}

# As a command (not when sourced): the figures, or one line on stderr and exit 1.
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {puts [::transfer::main $::argv]} message]} {
        puts stderr "transfer: [string map {\n " "} $message]"
        exit 1
    }
}
