# Cases for the ramp INL measurement

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::ramp_inl_test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here .. meas ramp_inl.tcl]
    variable cases [file join $here cases]
    variable tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        ramp_inl_test.[pid].[clock clicks]]
    file mkdir $tmp

    # The built-in values of the synthetic ramps.
    variable vstart 0.09       ;# start level (V)
    variable step 1.5e-3       ;# release step (V): 1.5 mV
    variable slope 3906.25     ;# V/s: 0.390625 mV in 100 ns
    variable clock 100e-9
    variable gmax 1.2          ;# reset gate high (V)
    variable trel 4e-6         ;# release instant (s)
    variable low 0.1
    variable high 0.5
    variable pi [expr {acos(-1.0)}]
}
source $::ramp_inl_test::script

# Piecewise-linear value of knots {t0 y0 t1 y1 ...} at t, flat outside.
proc ::ramp_inl_test::pwl {knots t} {
    set tp [lindex $knots 0]
    set yp [lindex $knots 1]
    if {$t <= $tp} {return $yp}
    foreach {tk yk} [lrange $knots 2 end] {
        if {$t <= $tk} {
            return [expr {$yp + ($yk - $yp) * ($t - $tp) / ($tk - $tp)}]
        }
        set tp $tk
        set yp $yk
    }
    return $yp
}

# The bow added to the straight ramp, in V, at x = 0 (where the straight
# ramp is at -low) to x = 1 (-high); zero outside.
#   {}                none
#   {arc B}           B*sin(pi*x): one lobe, B at x = 0.5
#   {s L1 L2}         an S: a first lobe reaching L1 at x = 0.25 and a
#                     second one reaching L2 at x = 0.75
proc ::ramp_inl_test::bow {spec x} {
    variable pi
    if {![llength $spec] || $x <= 0.0 || $x >= 1.0} {return 0.0}
    switch -- [lindex $spec 0] {
        arc {
            return [expr {[lindex $spec 1] * sin($pi * $x)}]
        }
        s {
            lassign $spec - l1 l2
            if {$x < 0.5} {
                return [expr {$l1 * sin(2 * $pi * $x)}]
            }
            return [expr {-$l2 * sin(2 * $pi * $x)}]
        }
    }
    error "unknown bow $spec"
}

# Write a synthetic wrdata file in the temporary directory; returns its path.
# Before release the ramp sits at 0.55 V (the last conversion) with the gate low;
# the gate rises at 0.5 us and the ramp falls to vstart + step by 1 us and holds.
# The gate falls from trel - 2 ns to trel + 2 ns, with samples at both ends and
# none between, so it crosses half at trel only by interpolation. From trel - 2 ns
# on the ramp is vstart + step + slope*(t - trel) + settle + bow, where settle is
# q*(1 - exp(-(t - trel)/tau)) after trel, so the ramp at trel is vstart + step and
# the settled line there vstart + step + q. Time steps are about -dt (-fine once
# the straight ramp passes 0.3 V), jittered by +-30%. Options:
#   -gate normal|glitch|stuck|none   glitch: an extra short reset pulse first
#       (release must be the last falling edge); stuck: rises, never falls;
#       none: never rises
#   -bow SPEC  -settle {Q TAU}  -stop V (the ramp stops rising at V)  -tend S
#   -dt S  -fine S  -vstart V  -step V  -slope V/S  -header 0|1
proc ::ramp_inl_test::synth {name args} {
    foreach x {vstart step slope gmax trel low high tmp} {variable $x}
    set o [dict merge [dict create -gate normal -bow {} -settle {0 1} -stop {} -tend 114e-6 \
        -dt 50e-9 -fine {} -header 1 -vstart $vstart -step $step -slope $slope] $args]
    if {[dict size $o] != 11} {error "unknown option in $args"}
    lassign [dict values $o] kind bowspec settle stop tend dt fine header vs vstep vslope
    lassign $settle q tau
    set vr [expr {$vs + $vstep}]
    set e 2e-9
    set fall [list [expr {$trel - $e}] $gmax [expr {$trel + $e}] 0 $tend 0]
    set gate [dict get [list \
        normal [list 0 0 0.5e-6 0 0.504e-6 $gmax {*}$fall] \
        glitch [list 0 0 0.5e-6 0 0.504e-6 $gmax 0.7e-6 $gmax 0.702e-6 0 1.0e-6 0 1.004e-6 $gmax {*}$fall] \
        stuck [list 0 0 0.5e-6 0 0.504e-6 $gmax $tend $gmax] \
        none [list 0 0 $tend 0]] $kind]
    set hold [list 0 0.55 0.5e-6 0.55 1.0e-6 $vr $tend $vr]
    set tlo [expr {$trel + ($low - $vr) / $vslope}]
    set thi [expr {$trel + ($high - $vr) / $vslope}]
    set tmid [expr {($tlo + $thi) / 2}]

    # Time points: every knot, and jittered steps between them.
    set split [expr {$fine eq "" ? {} : [list $tmid 0]}]
    set knots [lsort -real -unique [lmap {tk -} [concat $gate $hold $fall $split] {
        if {$tk > $tend} continue
        set tk
    }]]
    set times {}
    set j 0
    foreach a [lrange $knots 0 end-1] b [lrange $knots 1 end] {
        set h [expr {$split ne "" && $a >= $tmid ? $fine : $dt}]
        set n [expr {max(1, int(ceil(($b - $a) / $h)))}]
        lappend times $a
        for {set k 1} {$k < $n} {incr k} {
            lappend times [expr {$a + ($b - $a) * ($k + 0.3 * sin([incr j] * 2.39996)) / $n}]
        }
    }
    lappend times [lindex $knots end]

    set lines [expr {$header ? [list " time            v(ramp)         v(vstart)       v(rst)"] : {}}]
    foreach t $times {
        set v [pwl $hold $t]
        if {$t >= $trel - $e} {
            set v [expr {$vr + $vslope * ($t - $trel) + $q * (1 - exp(-max(0, $t - $trel) / $tau))
                + [bow $bowspec [expr {($t - $tlo) / ($thi - $tlo)}]]}]
        }
        if {$stop ne "" && $v > $stop} {set v $stop}
        lappend lines [format " %.8e  %.8e  %.8e  %.8e" $t $v $vs [pwl $gate $t]]
    }
    return [makeFile [join $lines \n] $name $tmp]
}

# Measure a file through the procs.
proc ::ramp_inl_test::run {file args} {
    ::ramp_inl::measure [::ramp_inl::read_data $file] {*}$args
}

# 1 if |got - want| <= tol, else a message.
proc ::ramp_inl_test::near {got want tol} {
    if {abs($got - $want) <= $tol} {return 1}
    return "got $got, want $want +- $tol"
}

# Expected INL in codes of a bow of B volts: B/(slope*clock).
proc ::ramp_inl_test::codes {b {clock 100e-9}} {
    variable slope
    return [expr {$b / ($slope * $clock)}]
}

# Run the script as a command; returns {exit-code stdout stderr}, without
# their last newline.
proc ::ramp_inl_test::command {args} {
    variable script
    lassign [chan pipe] er ew
    set p [open |[list [info nameofexecutable] $script {*}$args 2>@ $ew] r]
    close $ew
    set out [read $p]
    set err [read $er]
    close $er
    set rc 0
    if {[catch {close $p} - opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $rc [string trimright $out \n] [string trimright $err \n]]
}

namespace eval ::ramp_inl_test {

# --- 1. A straight ramp ----------------------------------------------------

variable straight [synth straight.dat]

test ramp_inl-1.1 {straight ramp: no INL} -body {
    set r [run $straight]
    list [expr {[dict get $r inl_lsb] < 1e-3}] \
        [expr {abs([dict get $r inl_peak_lsb]) < 1e-3}]
} -result {1 1}

test ramp_inl-1.2 {straight ramp: release step, slope, LSB, clocks, instants} -body {
    set r [run $straight]
    list [near [dict get $r release_mv] 1.5 1e-6] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-6] \
        [near [dict get $r lsb_mv] 0.390625 1e-6] \
        [near [dict get $r ramp_clocks] 1024 1e-3] \
        [near [dict get $r t_rel] $trel 1e-13] \
        [near [dict get $r t_low] [expr {$trel + 8.5e-3 / $slope}] 1e-11] \
        [expr {[dict get $r window_samples] > 1900}]
} -result {1 1 1 1 1 1 1}

test ramp_inl-1.3 {no header line: the same figures} -body {
    set a [run $straight]
    set b [run [synth straight_nohead.dat -header 0]]
    expr {[::ramp_inl::format_figures $a] eq [::ramp_inl::format_figures $b]}
} -result 1

test ramp_inl-1.4 {release is the last falling gate edge, after a reset glitch} -body {
    set r [run [synth glitch.dat -gate glitch]]
    list [near [dict get $r release_mv] 1.5 1e-6] \
        [near [dict get $r t_rel] $trel 1e-13] \
        [expr {[dict get $r inl_lsb] < 1e-3}]
} -result {1 1 1}

test ramp_inl-1.5 {-clock scales the codes} -body {
    set r [run $straight -clock 200e-9]
    list [near [dict get $r lsb_mv] 0.78125 1e-6] \
        [near [dict get $r ramp_clocks] 512 1e-3]
} -result {1 1}

test ramp_inl-1.6 {-low and -high set the window} -body {
    set r [run $straight -low 0.2 -high 0.4]
    list [near [dict get $r ramp_clocks] 512 1e-3] \
        [near [dict get $r lsb_mv] 0.390625 1e-6] \
        [near [dict get $r t_low] [expr {$trel + 0.1085 / $slope}] 1e-11]
} -result {1 1 1}

# --- 2, 3. One bow, both signs ---------------------------------------------

# 1 mV above the line at mid-scale: 2.56 codes, positive (ramp ahead).
variable up [synth bow_up.dat -bow {arc 1e-3}]
variable down [synth bow_down.dat -bow {arc -1e-3}]

test ramp_inl-2.1 {upward bow: positive peak of B/(S*clock)} -body {
    set r [run $up]
    set want [codes 1e-3]
    list [near [dict get $r inl_lsb] $want [expr {0.02 * $want}]] \
        [near [dict get $r inl_peak_lsb] $want [expr {0.02 * $want}]] \
        [near [dict get $r inl_peak_v] [expr {0.3 + 1e-3}] 1e-3]
} -result {1 1 1}

test ramp_inl-2.4 {upward bow: the curve holds each window sample, its largest INL the peak} -body {
    set r [run $up]
    set curve [dict get $r curve]
    set largest [tcl::mathfunc::max {*}[lmap {volts inl} $curve {set inl}]]
    list [expr {[llength $curve] == 2 * [dict get $r window_samples]}] \
        [near $largest [dict get $r inl_peak_lsb] 1e-12] \
        [expr {[lindex $curve 0] >= 0.1 && [lindex $curve end-1] <= 0.5}]
} -result {1 1 1}

# The least-squares line of B*sin(pi*x) over the window is the constant 2B/pi.
test ramp_inl-2.2 {upward bow: end points and LSB unchanged, the fitted line 2B/pi up} -body {
    set r [run $up]
    list [near [dict get $r release_mv] [expr {1.5 + 2 / $pi}] 1e-4] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-5] \
        [near [dict get $r lsb_mv] 0.390625 1e-6] \
        [near [dict get $r ramp_clocks] 1024 1e-3]
} -result {1 1 1 1}

test ramp_inl-2.3 {upward bow, -clock 200e-9: half the codes} -body {
    set r [run $up -clock 200e-9]
    set want [codes 1e-3 200e-9]
    near [dict get $r inl_peak_lsb] $want [expr {0.02 * $want}]
} -result 1

test ramp_inl-3.1 {downward bow: same size, negative peak} -body {
    set r [run $down]
    set want [codes 1e-3]
    list [near [dict get $r inl_lsb] $want [expr {0.02 * $want}]] \
        [near [dict get $r inl_peak_lsb] [expr {-$want}] [expr {0.02 * $want}]]
} -result {1 1}

test ramp_inl-3.2 {the two bows: equal inl_lsb, opposite inl_peak_lsb} -body {
    set a [run $up]
    set b [run $down]
    list [near [dict get $a inl_lsb] [dict get $b inl_lsb] 1e-3] \
        [near [dict get $a inl_peak_lsb] [expr {-[dict get $b inl_peak_lsb]}] 1e-3]
} -result {1 1}

test ramp_inl-3.3 {downward bow: the fitted line 2B/pi down, slope unchanged} -body {
    set r [run $down]
    list [near [dict get $r release_mv] [expr {1.5 - 2 / $pi}] 1e-4] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-5]
} -result {1 1}

# --- 4. An S with unequal lobes, the larger one either sign and either place

# {name first-lobe second-lobe: expected peak (V of bow), at x}
foreach {name l1 l2 peak x} {
    pos_first   1.0e-3 -0.6e-3  1.0e-3 0.25
    neg_second  0.6e-3 -1.0e-3 -1.0e-3 0.75
    neg_first  -1.0e-3  0.6e-3 -1.0e-3 0.25
    pos_second -0.6e-3  1.0e-3  1.0e-3 0.75
} {
    test ramp_inl-4.$name "S-bow, lobes $l1 and $l2 V: the larger one is the peak" -body [format {
        set r [run [synth s_%1$s.dat -bow {s %2$s %3$s}]]
        set want [codes %4$s]
        set tol [expr {0.02 * abs($want)}]
        list [near [dict get $r inl_lsb] [expr {abs($want)}] $tol] \
            [near [dict get $r inl_peak_lsb] $want $tol] \
            [near [dict get $r inl_peak_v] [expr {$low + %5$s * ($high - $low) + %4$s}] 1e-3]
    } $name $l1 $l2 $peak $x] -result {1 1 1}
}

# The least-squares line of that S over x = 0 to 1 is (L1 + L2)/pi + 3(L2 - L1)/pi * (x - 1/2).
test ramp_inl-4.fit {S-bow: the fitted line is tilted by 3(L2 - L1)/pi over the window} -body {
    set r [run [synth s_fit.dat -bow {s 1.0e-3 -0.6e-3}]]
    set tilt [expr {3 * (-0.6e-3 - 1.0e-3) / $pi}]
    set x [expr {($vstart + $step - $low) / ($high - $low)}]
    list [near [dict get $r slope_mv_per_us] [expr {($slope + $tilt * $slope / ($high - $low)) * 1e-3}] 1e-5] \
        [near [dict get $r release_mv] [expr {1.5 + ((1.0e-3 - 0.6e-3) / $pi + $tilt * ($x - 0.5)) * 1e3}] 1e-4]
} -result {1 1}

# --- 5. Truncated ---------------------------------------------------------

test ramp_inl-5.1 {ramp stops at 0.3 V: truncated} -body {
    run [synth stop_03.dat -stop 0.3]
} -returnCodes error -match glob -result {*does not reach -high 0.5 V*truncated*}

test ramp_inl-5.2 {simulation ends at 60 us (0.31 V): truncated} -body {
    run [synth end_60us.dat -tend 60e-6]
} -returnCodes error -match glob -result {*does not reach -high 0.5 V*truncated*}

test ramp_inl-5.3 {ramp stops below -low: truncated} -body {
    run [synth stop_0095.dat -stop 0.095]
} -returnCodes error -match glob -result {*does not reach -low 0.1 V*truncated*}

test ramp_inl-5.4 {truncation is also an error code} -body {
    catch {run [synth stop_03.dat -stop 0.3]} - opts
    dict get $opts -errorcode
} -result {RAMP_INL truncated}

test ramp_inl-5.5 {ramp already above -low at release} -body {
    run [synth high_start.dat -vstart 0.1]
} -returnCodes error -match glob -result {*ramp is at 0.1015 V at release, not below -low 0.1 V}

test ramp_inl-5.6 {too few samples in the window} -body {
    run [synth coarse.dat -dt 10e-6]
} -returnCodes error -match glob -result {*too few samples: * need 20}

# --- 6. Missing, empty and garbled files ------------------------------------

test ramp_inl-6.1 {missing file} -body {
    run [file join $tmp no_such.dat]
} -returnCodes error -match glob -result {*no_such.dat: no such file}

test ramp_inl-6.2 {empty file} -body {
    run [file join $cases empty.dat]
} -returnCodes error -match glob -result {*empty.dat: empty file}

test ramp_inl-6.3 {a header and no rows} -body {
    run [file join $cases header_only.dat]
} -returnCodes error -match glob -result {*header_only.dat: empty file: no data rows}

test ramp_inl-6.4 {a non-numeric field} -body {
    run [file join $cases garbled_field.dat]
} -returnCodes error -match glob -result {*garbled_field.dat: line 5: non-numeric field "9.0000O000e-02" (garbled)}

test ramp_inl-6.5 {nan in a field} -body {
    run [file join $cases nan_field.dat]
} -returnCodes error -match glob -result {*nan_field.dat: line 4: non-numeric field "nan" (garbled)}

test ramp_inl-6.6 {a short row in the middle} -body {
    run [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*short_row.dat: line 4: 3 columns, the rows before have 4 (garbled)}

test ramp_inl-6.7 {a last row cut off} -body {
    run [file join $cases cut_row.dat]
} -returnCodes error -match glob -result {*cut_row.dat: line 8: 2 columns, the rows before have 4 (garbled)}

test ramp_inl-6.8 {the gate column missing} -body {
    run [file join $cases three_columns.dat]
} -returnCodes error -match glob -result {*three_columns.dat: line 2: 3 columns, need 4*}

test ramp_inl-6.9 {time going back} -body {
    run [file join $cases time_backwards.dat]
} -returnCodes error -match glob -result {*time_backwards.dat: line 6: time not increasing*}

test ramp_inl-6.10 {time repeated} -body {
    run [file join $cases time_repeated.dat]
} -returnCodes error -match glob -result {*time_repeated.dat: line 6: time not increasing*}

test ramp_inl-6.11 {bad options} -body {
    list [catch {run $straight -clock 0} a] $a \
        [catch {run $straight -low 0.5 -high 0.1} b] $b \
        [catch {run $straight -clock fast} c] $c
} -result {1 {-clock must be positive, not 0.0} 1 {-low (0.5) must be below -high (0.1)} 1 {-clock wants a number, not "fast"}}

# --- 7. No release edge ----------------------------------------------------

test ramp_inl-7.1 {the gate rises but never falls} -body {
    run [synth stuck.dat -gate stuck]
} -returnCodes error -match glob -result {*no release edge*}

test ramp_inl-7.2 {the gate never rises} -body {
    run [synth no_reset.dat -gate none]
} -returnCodes error -match glob -result {*no release edge*}

# --- 8. As a command --------------------------------------------------------

variable figure_re {^(inl_lsb|inl_peak_lsb|release_mv|lsb_mv|ramp_clocks|slope_mv_per_us) = (\S+)$}

test ramp_inl-8.1 {a good file: the six lines, exit 0} -body {
    lassign [command $up] rc out err
    set lines [split $out \n]
    set names {}
    set ok 1
    foreach line $lines {
        if {![regexp $figure_re $line - name value]
                || ![string is double -strict $value]} {
            set ok 0
            lappend names $line
            continue
        }
        lappend names $name
        set got($name) $value
    }
    set want [codes 1e-3]
    list $rc $err $ok $names \
        [near $got(inl_peak_lsb) $want [expr {0.02 * $want}]] \
        [near $got(release_mv) [expr {1.5 + 2 / $pi}] 1e-4] \
        [near $got(lsb_mv) 0.390625 1e-6] \
        [near $got(ramp_clocks) 1024 1e-2] \
        [near $got(slope_mv_per_us) 3.90625 1e-5]
} -result {0 {} 1 {inl_lsb inl_peak_lsb release_mv lsb_mv ramp_clocks slope_mv_per_us} 1 1 1 1 1}

test ramp_inl-8.2 {options on the command line} -body {
    lassign [command -clock 200e-9 -low 0.1 -high 0.5 $straight] rc out err
    list $rc $err [regexp -line {^ramp_clocks = 512$} $out] [regexp -line {^lsb_mv = 0.78125$} $out]
} -result {0 {} 1 1}

test ramp_inl-8.3 {a bad file: one line on stderr, exit 1} -body {
    command [file join $cases short_row.dat]
} -match glob -result {1 {} {ramp_inl: *short_row.dat: line 4: 3 columns, the rows before have 4 (garbled)}}

test ramp_inl-8.4 {a truncated waveform: exit 1} -body {
    lindex [command [synth stop_03.dat -stop 0.3]] 0
} -result 1

test ramp_inl-8.5 {a missing file: exit 1} -body {
    command [file join $tmp no_such.dat]
} -match glob -result {1 {} {ramp_inl: *no_such.dat: no such file}}

test ramp_inl-8.6 {no FILE: reads $SIGNOFF_DIR/ramp.dat} -setup {
    set dir [makeDirectory signoff_run $tmp]
    file copy -force $straight [file join $dir ramp.dat]
    set ::env(SIGNOFF_DIR) $dir
} -body {
    lassign [command] rc out err
    list $rc $err [llength [split $out \n]] [regexp -line {^release_mv = 1.5$} $out] \
        [regexp -line {^slope_mv_per_us = 3.90625$} $out]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    removeDirectory signoff_run $tmp
} -result {0 {} 6 1 1}

test ramp_inl-8.7 {no FILE and no SIGNOFF_DIR: exit 1} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    command
} -match glob -result {1 {} {ramp_inl: no FILE given and SIGNOFF_DIR is not set*}}

test ramp_inl-8.8 {an unknown option: exit 1} -body {
    command -clk 1e-7 $straight
} -match glob -result {1 {} {ramp_inl: unknown option "-clk"*}}

# --- 9. The fitted line ------------------------------------------------------

test ramp_inl-9.1 {a straight ramp: its release step and slope, in mV and in V} -body {
    set r [run [synth line.dat -step 0.8e-3 -slope 4500.0]]
    list [near [dict get $r release_mv] 0.8 1e-6] \
        [near [dict get $r slope_mv_per_us] 4.5 1e-6] \
        [near [dict get $r release_v] 0.8e-3 1e-9] \
        [near [dict get $r slope_v_per_s] 4500.0 1e-3] \
        [near [dict get $r lsb_mv] 0.45 1e-6] \
        [expr {[dict get $r inl_lsb] < 1e-3}]
} -result {1 1 1 1 1 1}

test ramp_inl-9.2 {released below a start level of 0.08 V: a negative step} -body {
    set r [run [synth below.dat -vstart 0.08 -step -0.7e-3 -tend 125e-6]]
    list [near [dict get $r release_mv] -0.7 1e-6] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-6]
} -result {1 1}

test ramp_inl-9.3 {twice the slope: twice slope_mv_per_us and lsb_mv, the same step} -body {
    set r [run [synth double.dat -slope [expr {2 * $slope}]]]
    list [near [dict get $r slope_mv_per_us] 7.8125 1e-6] \
        [near [dict get $r lsb_mv] 0.78125 1e-6] \
        [near [dict get $r ramp_clocks] 512 1e-3] \
        [near [dict get $r release_mv] 1.5 1e-6]
} -result {1 1 1 1}

# 12.8 fC onto 25.6 pF settling with 250 ns after release: the ramp at the
# release instant is vstart + 1.5 mV, the settled line there vstart + 2.0 mV.
variable settled [synth settle.dat -settle {0.5e-3 250e-9}]

test ramp_inl-9.4 {settling after release: the settled line, not the ramp at release} -body {
    set r [run $settled]
    list [near [dict get $r release_mv] 2.0 1e-4] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-5] \
        [near [dict get $r t_rel] $trel 1e-13] \
        [expr {[dict get $r inl_lsb] < 1e-3}]
} -result {1 1 1 1}

test ramp_inl-9.5 {settling of the other sign: the line below the ramp at release} -body {
    set r [run [synth settle_down.dat -settle {-0.5e-3 250e-9}]]
    list [near [dict get $r release_mv] 1.0 1e-4] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-5]
} -result {1 1}

test ramp_inl-9.6 {the model's own window and clock: the same line} -body {
    set a [run $settled -low 0.2 -high 0.4]
    set b [run $settled -clock 200e-9]
    list [near [dict get $a release_mv] 2.0 1e-4] \
        [near [dict get $a slope_mv_per_us] 3.90625 1e-5] \
        [near [dict get $b release_mv] 2.0 1e-4] \
        [near [dict get $b slope_mv_per_us] 3.90625 1e-5]
} -result {1 1 1 1}

test ramp_inl-9.7 {steps five times finer in the window's upper half do not weight the fit} -body {
    set r [run [synth bow_fine.dat -bow {arc 1e-3} -fine 10e-9]]
    list [near [dict get $r release_mv] [expr {1.5 + 2 / $pi}] 1e-4] \
        [near [dict get $r slope_mv_per_us] 3.90625 1e-5]
} -result {1 1}

}

cleanupTests
file delete -force $::ramp_inl_test::tmp
namespace delete ::ramp_inl_test
