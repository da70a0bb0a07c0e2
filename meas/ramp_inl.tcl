# Ramp INL in codes against the end-point line, and the ramp's least-squares line

namespace eval ::ramp_inl {
    namespace export main read_data measure format_figures
    variable figures {inl_lsb inl_peak_lsb release_mv lsb_mv ramp_clocks slope_mv_per_us}
    variable min_window 20
    variable usage "usage: ramp_inl.tcl ?-clock SECONDS? ?-low VOLTS? ?-high VOLTS? ?FILE?"
    # A plain decimal number as ngspice writes it: no nan, inf or hex.
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Raise the measurement's error: one line, errorcode {RAMP_INL kind}.
proc ::ramp_inl::Fail {kind message} {
    return -code error -errorcode [list RAMP_INL $kind] [string map {\n " " \r " "} $message]
}

# Read a wrdata file: a dict of t, v, start, gate (a double a row) and file.
# A first line that is not all numbers holds the column names.
proc ::ramp_inl::read_data {file} {
    variable number_re
    if {![file exists $file]} {Fail missing "$file: no such file"}
    if {![file isfile $file]} {Fail missing "$file: not a regular file"}
    if {[catch {set ch [open $file r]; try {read $ch} finally {close $ch}} text]} {
        Fail missing "$file: cannot read: $text"
    }
    if {[string trim $text] eq ""} {Fail empty "$file: empty file"}
    lassign {0 0 0 {} {} {} {}} n rows ncol t v start gate
    foreach line [split $text \n] {
        set at "$file: line [incr n]:"
        if {[string is space $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set bad [lsearch -not -regexp $fields $number_re]
        if {[incr rows] == 1 && $bad >= 0} continue
        if {$bad >= 0} {Fail garbled "$at non-numeric field \"[lindex $fields $bad]\" (garbled)"}
        set nf [llength $fields]
        if {!$ncol} {set ncol $nf}
        if {$nf != $ncol} {Fail garbled "$at $nf columns, the rows before have $ncol (garbled)"}
        if {$nf < 4} {Fail garbled "$at $nf columns, need 4: time, ramp, start level, reset gate (garbled)"}
        lassign [lmap x [lrange $fields 0 3] {scan $x %g}] ft fv fs fg
        if {!(max(abs($ft), abs($fv), abs($fs), abs($fg)) < 1e300)} {
            Fail garbled "$at number out of range (garbled)"
        }
        if {[llength $t] && $ft <= [lindex $t end]} {
            Fail time "$at time not increasing ($ft s after [lindex $t end] s)"
        }
        lappend t $ft; lappend v $fv; lappend start $fs; lappend gate $fg
    }
    if {![llength $t]} {Fail empty "$file: empty file: no data rows"}
    return [dict create file $file t $t v $v start $start gate $gate]
}

# The time at which the ramp, from the point (t0, v0) below level on through the
# samples from index i0, first reaches level, or the truncated error naming option.
proc ::ramp_inl::Crossing {file t v i0 t0 v0 option level} {
    foreach ti [lrange $t $i0 end] vi [lrange $v $i0 end] {
        if {$vi >= $level} {return [expr {$t0 + ($level - $v0) / ($vi - $v0) * ($ti - $t0)}]}
        lassign [list $ti $vi] t0 v0
    }
    Fail truncated [format "%sramp does not reach %s %.6g V after release (truncated)" $file $option $level]
}

# The values of -clock, -low and -high, checked, from options in pairs.
proc ::ramp_inl::Options {args} {
    variable number_re
    set opt {-clock 100e-9 -low 0.1 -high 0.5}
    if {[llength $args] % 2} {Fail usage "measure: options come in pairs: $args"}
    foreach {name value} $args {
        if {![dict exists $opt $name]} {Fail usage "measure: unknown option \"$name\""}
        if {![regexp $number_re $value]} {Fail usage "$name wants a number, not \"$value\""}
        if {!(abs([scan $value %g]) < 1e300)} {Fail usage "$name wants a finite number, not \"$value\""}
        dict set opt $name [scan $value %g]
    }
    lassign [dict values $opt] clock low high
    if {$clock <= 0} {Fail usage "-clock must be positive, not $clock"}
    if {$low >= $high} {Fail usage "-low ($low) must be below -high ($high)"}
    return [list $clock $low $high]
}

# Release is the last falling edge of the reset gate through half its maximum, and
# the window runs from the ramp's first crossing of -low after it to that of -high.
# A sample (t, v) has INL (t_line(v) - t) / clock, where the end-point line reaches v
# at t_line(v): positive where the ramp runs ahead, so an input there reads low. The
# fitted line minimises the integral of (ramp - line)^2 over the window, the ramp
# straight between samples, so the simulator's time steps do not weight it. The
# reset edge's coupling settles over some hundreds of ns after release: the line at
# release carries it and the ramp's value there does not, so release_mv is the line.
#
# Measure a dict from read_data. Returns the printed figures, t_rel, t_low, t_high (s),
# the fitted line as slope_v_per_s and release_v (V at t_rel less the start level),
# window_samples, inl_peak_v (the ramp at the INL peak, V) and curve, the window's samples
# as ramp voltage and INL in turn.
proc ::ramp_inl::measure {data args} {
    variable min_window
    lassign [Options {*}$args] clock low high
    set file [expr {[dict exists $data file] ? "[dict get $data file]: " : ""}]
    foreach x {t v start gate} {set $x [dict get $data $x]}

    # Release, between samples k-1 and k; the ramp and start level interpolated.
    set half [expr {[tcl::mathfunc::max {*}$gate] / 2.0}]
    for {set k [expr {[llength $t] - 1}]} {$k > 0} {incr k -1} {
        if {[lindex $gate $k-1] > $half && [lindex $gate $k] <= $half} break
    }
    if {$k == 0} {
        Fail norelease "${file}no release edge: the reset gate never falls through half its maximum ($half V)"
    }
    set f [expr {([lindex $gate $k-1] - $half) / ([lindex $gate $k-1] - [lindex $gate $k])}]
    foreach x {t v start} {
        set a [lindex [set $x] $k-1]
        set rel($x) [expr {$a + $f * ([lindex [set $x] $k] - $a)}]
    }
    if {$rel(v) >= $low} {
        Fail start [format "%sramp is at %.6g V at release, not below -low %.6g V" $file $rel(v) $low]
    }
    set t_low [Crossing $file $t $v $k $rel(t) $rel(v) -low $low]
    set t_high [Crossing $file $t $v $k $rel(t) $rel(v) -high $high]
    set span [expr {$t_high - $t_low}]

    # INL of each sample in the window, in codes; the window's points for the fit.
    lassign {0 -1.0 0.0 {} {}} count worst peak peak_v curve
    set points [list $t_low $low]
    foreach ti [lrange $t $k end] vi [lrange $v $k end] {
        if {$ti < $t_low} continue
        if {$ti > $t_high} break
        set inl [expr {($t_low + ($vi - $low) / ($high - $low) * $span - $ti) / $clock}]
        incr count
        lappend curve $vi $inl
        if {abs($inl) > $worst} {lassign [list [expr {abs($inl)}] $inl $vi] worst peak peak_v}
        lappend points $ti $vi
    }
    if {$count < $min_window} {
        Fail samples [format "%stoo few samples: %d from -low %.6g V to -high %.6g V, need %d" \
            $file $count $low $high $min_window]
    }
    lappend points $t_high $high

    # The line v = a + b*u, u = t - tm, tm the window's middle: the integrals of 1,
    # u and u^2 over the window are span, 0 and span^3/12; those of v and u*v are
    # summed exactly over each straight piece of the ramp.
    set tm [expr {($t_low + $t_high) / 2}]
    lassign {0.0 0.0} sv suv
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        lassign [list [expr {$ta - $tm}] [expr {$tb - $tm}]] p q
        set sv [expr {$sv + ($q - $p) * ($va + $vb) / 2}]
        set suv [expr {$suv + ($q - $p) * ($p * (2 * $va + $vb) + $q * ($va + 2 * $vb)) / 6}]
    }
    set b [expr {12 * $suv / $span ** 3}]
    set release_v [expr {$sv / $span + $b * ($rel(t) - $tm) - $rel(start)}]

    return [dict create inl_lsb $worst inl_peak_lsb $peak release_mv [expr {$release_v * 1e3}] \
        lsb_mv [expr {($high - $low) / $span * $clock * 1e3}] ramp_clocks [expr {$span / $clock}] \
        slope_mv_per_us [expr {$b * 1e-3}] t_rel $rel(t) t_low $t_low t_high $t_high \
        slope_v_per_s $b release_v $release_v window_samples $count inl_peak_v $peak_v \
        curve $curve]
}

# The printed lines, `name = number`, for a dict from measure.
proc ::ramp_inl::format_figures {result} {
    variable figures
    join [lmap name $figures {format "%s = %.6g" $name [dict get $result $name]}] \n
}

# The command: parse argv, read, measure; returns the printed text.
proc ::ramp_inl::main {argv} {
    variable usage
    lassign {{} {}} options files
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "--"} {lappend files {*}[lrange $argv $i+1 end]; break}
        if {![string match -* $a]} {lappend files $a; continue}
        if {$a ni {-clock -low -high}} {Fail usage "unknown option \"$a\"; $usage"}
        if {[incr i] == [llength $argv]} {Fail usage "$a wants a value; $usage"}
        lappend options $a [lindex $argv $i]
    }
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    if {[llength $files] > 1} {Fail usage "one FILE at most; $usage"}
    if {![llength $files] && $dir eq ""} {Fail usage "no FILE given and SIGNOFF_DIR is not set; $usage"}
    set file [expr {[llength $files] ? [lindex $files 0] : [file join $dir ramp.dat]}]
    Options {*}$options
    return [format_figures [measure [read_data $file] {*}$options]]
}

# As a command (not when sourced): the figures, or one line on stderr and exit 1.
if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {puts [::ramp_inl::main $::argv]} message]} {
        puts stderr "ramp_inl: [string map {\n " "} $message]"
        exit 1
    }
}
