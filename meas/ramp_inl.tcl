# Ramp integral nonlinearity in codes, against the end-point line

# INL is positive where the ramp runs ahead of the line (it reaches a voltage
# early), so an input there reads low and the code error is -INL.

namespace eval ::ramp_inl {
    namespace export main read_data measure format_figures

    # Figures printed, in this order.
    variable figures {inl_lsb inl_peak_lsb release_mv lsb_mv ramp_clocks}
    variable min_window 20
    variable usage "usage: ramp_inl.tcl ?-clock SECONDS? ?-low VOLTS? ?-high VOLTS? ?FILE?"

    # A plain decimal number as ngspice writes it: no nan, inf or hex.
    variable number_re {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    # A row of such numbers.
    variable row_re [string cat {^\s*} [string range $number_re 1 end-1] \
        {(?:\s+} [string range $number_re 1 end-1] {)*\s*$}]
}

# Raise the measurement's error: one line, errorcode {RAMP_INL kind}.
proc ::ramp_inl::Fail {kind message} {
    return -code error -errorcode [list RAMP_INL $kind] \
        [string map {\n " " \r " "} $message]
}

# A finite number given as an option value, or an error.
proc ::ramp_inl::OptionNumber {name value} {
    variable number_re
    if {![regexp $number_re $value]} {
        Fail usage "$name wants a number, not \"$value\""
    }
    set x [scan $value %g]
    if {!($x > -1e300 && $x < 1e300)} {
        Fail usage "$name wants a finite number, not \"$value\""
    }
    return $x
}

# Read a wrdata file.  Returns a dict: t, v, start, gate (lists of doubles,
# one entry a row) and file.
proc ::ramp_inl::read_data {file} {
    variable number_re
    variable row_re
    if {![file exists $file]} {
        Fail missing "$file: no such file"
    }
    if {![file isfile $file]} {
        Fail missing "$file: not a regular file"
    }
    if {[catch {open $file r} ch]} {
        Fail missing "$file: cannot open: $ch"
    }
    try {
        set text [read $ch]
    } on error {message} {
        Fail missing "$file: cannot read: $message"
    } finally {
        close $ch
    }
    if {[string trim $text] eq ""} {
        Fail empty "$file: empty file"
    }

    set t {}; set v {}; set start {}; set gate {}
    set ncol 0
    set lineno 0
    set first 1
    set tprev {}
    foreach line [split $text \n] {
        incr lineno
        if {[string is space $line]} continue
        if {![regexp $row_re $line]} {
            # Not all numbers: the column names if first, else garbled.
            if {$first} {
                set first 0
                continue
            }
            foreach f [regexp -all -inline {\S+} $line] {
                if {![regexp $number_re $f]} break
            }
            Fail garbled "$file: line $lineno: non-numeric field \"$f\" (garbled)"
        }
        set first 0
        # Only numbers and white space: a proper list.
        set n [llength $line]
        if {$ncol == 0} {
            set ncol $n
            if {$ncol < 4} {
                Fail garbled "$file: line $lineno: $ncol columns, need 4: time, ramp, start level, reset gate (garbled)"
            }
        } elseif {$n != $ncol} {
            Fail garbled "$file: line $lineno: $n columns, the rows before have $ncol (garbled)"
        }
        scan $line "%g %g %g %g" ft fv fs fg
        if {!(abs($ft) < 1e300 && abs($fv) < 1e300
                && abs($fs) < 1e300 && abs($fg) < 1e300)} {
            Fail garbled "$file: line $lineno: number out of range (garbled)"
        }
        if {$tprev ne "" && $ft <= $tprev} {
            Fail time "$file: line $lineno: time not increasing ($ft s after $tprev s)"
        }
        set tprev $ft
        lappend t $ft; lappend v $fv; lappend start $fs; lappend gate $fg
    }
    if {![llength $t]} {
        Fail empty "$file: empty file: no data rows"
    }
    return [dict create file $file t $t v $v start $start gate $gate]
}

# The first time from the point (t0, v0) on, then the samples from index i0,
# that the ramp reaches level; (t0, v0) must be below it.  Empty if never.
proc ::ramp_inl::FirstCrossing {t v i0 t0 v0 level} {
    set tp $t0
    set vp $v0
    set n [llength $t]
    for {set i $i0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        set vi [lindex $v $i]
        if {$vi >= $level} {
            return [expr {$tp + ($level - $vp) / ($vi - $vp) * ($ti - $tp)}]
        }
        set tp $ti
        set vp $vi
    }
    return {}
}

# Measure a dict from read_data.  Options -clock, -low, -high.  Returns a
# dict of the printed figures plus t_rel, t_low, t_high (s), window_samples
# and inl_peak_v (the ramp voltage at the worst sample).
proc ::ramp_inl::measure {data args} {
    variable min_window
    set opt [dict create -clock 100e-9 -low 0.1 -high 0.5]
    if {[llength $args] % 2} {
        Fail usage "measure: options come in pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $opt $name]} {
            Fail usage "measure: unknown option \"$name\""
        }
        dict set opt $name [OptionNumber $name $value]
    }
    set clock [dict get $opt -clock]
    set low [dict get $opt -low]
    set high [dict get $opt -high]
    if {$clock <= 0} {
        Fail usage "-clock must be positive, not $clock"
    }
    if {$low >= $high} {
        Fail usage "-low ($low) must be below -high ($high)"
    }
    set file [expr {[dict exists $data file] ? "[dict get $data file]: " : ""}]
    set t [dict get $data t]
    set v [dict get $data v]
    set start [dict get $data start]
    set gate [dict get $data gate]
    set n [llength $t]

    # Release: the last falling crossing of half the gate's maximum.
    set gmax [lindex $gate 0]
    foreach g $gate {
        if {$g > $gmax} {set gmax $g}
    }
    set half [expr {$gmax / 2.0}]
    set k -1
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $gate [expr {$i - 1}]] > $half && [lindex $gate $i] <= $half} {
            set k $i
        }
    }
    if {$k < 0} {
        Fail norelease "${file}no release edge: the reset gate never falls through half its maximum ($half V)"
    }
    set j [expr {$k - 1}]
    set g0 [lindex $gate $j]
    set f [expr {($g0 - $half) / ($g0 - [lindex $gate $k])}]
    set t0 [lindex $t $j]
    set v0 [lindex $v $j]
    set s0 [lindex $start $j]
    set t_rel [expr {$t0 + $f * ([lindex $t $k] - $t0)}]
    set v_rel [expr {$v0 + $f * ([lindex $v $k] - $v0)}]
    set s_rel [expr {$s0 + $f * ([lindex $start $k] - $s0)}]
    set release_mv [expr {($v_rel - $s_rel) * 1e3}]

    # The window from t(low) to t(high).
    if {$v_rel >= $low} {
        Fail start [format "%sramp is at %.6g V at release, not below -low %.6g V" \
            $file $v_rel $low]
    }
    set t_low [FirstCrossing $t $v $k $t_rel $v_rel $low]
    if {$t_low eq ""} {
        Fail truncated [format "%sramp does not reach -low %.6g V after release (truncated)" \
            $file $low]
    }
    set t_high [FirstCrossing $t $v $k $t_rel $v_rel $high]
    if {$t_high eq ""} {
        Fail truncated [format "%sramp does not reach -high %.6g V after release (truncated)" \
            $file $high]
    }
    set span [expr {$t_high - $t_low}]
    set vspan [expr {$high - $low}]

    # INL of each sample against the end-point line, in codes.
    set count 0
    set worst -1.0
    set peak 0.0
    set peak_v {}
    for {set i $k} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t_low} continue
        if {$ti > $t_high} break
        set vi [lindex $v $i]
        set inl [expr {($t_low + ($vi - $low) / $vspan * $span - $ti) / $clock}]
        incr count
        if {abs($inl) > $worst} {
            set worst [expr {abs($inl)}]
            set peak $inl
            set peak_v $vi
        }
    }
    if {$count < $min_window} {
        Fail samples [format "%stoo few samples: %d from -low %.6g V to -high %.6g V, need %d" \
            $file $count $low $high $min_window]
    }
    return [dict create \
        inl_lsb $worst \
        inl_peak_lsb $peak \
        release_mv $release_mv \
        lsb_mv [expr {$vspan / $span * $clock * 1e3}] \
        ramp_clocks [expr {$span / $clock}] \
        t_rel $t_rel t_low $t_low t_high $t_high \
        window_samples $count inl_peak_v $peak_v]
}

# The printed lines, `name = number`, for a dict from measure.
proc ::ramp_inl::format_figures {result} {
    variable figures
    set lines {}
    foreach name $figures {
        lappend lines [format "%s = %.6g" $name [dict get $result $name]]
    }
    return [join $lines \n]
}

# The command: parse argv, read, measure; returns the printed text.
proc ::ramp_inl::main {argv} {
    global env
    variable usage
    set options {}
    set files {}
    set i 0
    while {$i < [llength $argv]} {
        set a [lindex $argv $i]
        if {$a eq "--"} {
            lappend files {*}[lrange $argv [expr {$i + 1}] end]
            break
        }
        if {$a in {-clock -low -high}} {
            if {$i + 1 >= [llength $argv]} {
                Fail usage "$a wants a value; $usage"
            }
            lappend options $a [OptionNumber $a [lindex $argv [expr {$i + 1}]]]
            incr i 2
            continue
        }
        if {[string match -* $a]} {
            Fail usage "unknown option \"$a\"; $usage"
        }
        lappend files $a
        incr i
    }
    if {[llength $files] > 1} {
        Fail usage "one FILE at most; $usage"
    }
    if {[llength $files] == 1} {
        set file [lindex $files 0]
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set file [file join $env(SIGNOFF_DIR) ramp.dat]
    } else {
        Fail usage "no FILE given and SIGNOFF_DIR is not set; $usage"
    }
    set data [read_data $file]
    return [format_figures [measure $data {*}$options]]
}

# Run as a command (not when sourced): print the figures, or one line on
# stderr and exit 1.
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::ramp_inl::main $::argv} out]} {
        puts stderr "ramp_inl: [string map {\n " "} $out]"
        exit 1
    }
    puts $out
    exit 0
}
