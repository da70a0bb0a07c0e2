# Writes the transfer measurement's cases, tests/cases/transfer_*.txt, as the transfer bench prints them

set folder [file dirname [file normalize [info script]]]
set names {0100 0105 0125 0150 0200 0250 0300 0350 0400 0450 0500}

# Analog code of a straight transfer: offset plus gain times the ideal count, 0 below the
# release level at 0.100 V
proc straight {name offset gain} {
    set count [expr {([scan $name %d] - 100) * 128 / 50.0}]
    expr {$count == 0 ? 0.0 : $offset + $gain * $count}
}

# One case file: the bench's figure lines, with a line of other output between them
proc write {file lines} {
    global folder
    set out [open [file join $folder $file] w]
    puts $out "* written by tests/cases/transfer_cases.tcl"
    puts $out "Note: Simulation executed from .control section"
    puts $out [join $lines \n]
    close $out
}

# The bench's lines of a straight transfer with crossing errors in clocks added. Each input
# that does not read 0 also prints its crossing, its delay (200 ns unless delays holds another)
# and vin's current before and through the trip (-1.2 and -3.5 nA unless currents holds a pair).
proc codes {offset gain {errors {}} {delays {}} {currents {}}} {
    global names
    set lines {}
    foreach name $names {
        set crossing [straight $name $offset $gain]
        if {[dict exists $errors $name]} {set crossing [expr {$crossing + [dict get $errors $name]}]}
        set delay [expr {[dict exists $delays $name] ? [dict get $delays $name] : 200.0}]
        set pair [expr {[dict exists $currents $name] ? [dict get $currents $name] : {-1.2 -3.5}}]
        set code 0.0
        if {$crossing > 0} {
            set crossing [expr {$crossing - 2.0}]
            set code [expr {$crossing + $delay / 100.0}]
            lappend lines [format "crossing_code_%s = %.9e" $name $crossing] \
                [format "delay_ns_%s = %.9e" $name $delay] \
                [format "current_before_na_%s = %.9e" $name [lindex $pair 0]] \
                [format "current_through_na_%s = %.9e" $name [lindex $pair 1]]
        }
        lappend lines [format "analog_code_%s = %.9e" $name $code]
    }
    return $lines
}

# A bow of size at the input apex, straight to zero at 0.105 and 0.45 V, a dict by name
proc bow {size apex} {
    global names
    set values {}
    foreach name [lrange $names 1 end-1] {
        set millivolts [scan $name %d]
        set shape [expr {$millivolts <= $apex ? ($millivolts - 105.0) / ($apex - 105) : (450.0 - $millivolts) / (450 - $apex)}]
        dict set values $name [expr {$size * $shape}]
    }
    return $values
}

# Straight, saturating between 0.45 and 0.5 V, as at tt and ss_cold
write transfer_straight.txt [codes 2.5 1.125]

# Bows of 0.4 LSB at 0.3 V, straight to zero at 0.105 and 0.45 V, both signs
write transfer_bow_up.txt [codes 2.5 1.125 [bow 0.4 300]]
write transfer_bow_down.txt [codes 2.5 1.125 [bow -0.4 300]]

# Unequal errors, the larger first and the larger last
write transfer_worst_first.txt [codes 2.5 1.125 {0200 0.6 0400 -0.3}]
write transfer_worst_last.txt [codes 2.5 1.125 {0200 0.3 0400 -0.6}]

# No saturation up to 0.5 V, as at ff_hot
write transfer_unsaturated.txt [codes 1.5 0.875]

# A crossing bow of +0.3 LSB at 0.2 V and a delay bow of -25 ns at 0.4 V, whose parts peak
# apart, and a saturated input whose delay lies outside the range
set delays [dict map {name change} [bow -25.0 400] {expr {200.0 + $change}}]
dict set delays 0500 400.0
write transfer_split.txt [codes 2.5 1.125 [bow 0.3 200] $delays]

# vin's current, largest before the crossing at 0.25 V and through the trip at 0.35 V, and
# larger still at the saturated input, which does not count
write transfer_currents.txt [codes 2.5 1.125 {} {} {0250 {-1.6 -3.5} 0350 {-1.2 4.2} 0500 {-9.0 -9.0}}]

# A missing input, a garbled code, and a code that falls
set lines [codes 2.5 1.125]
set at [lsearch -glob $lines analog_code_0300*]
write transfer_missing.txt [lreplace $lines $at $at]
write transfer_garbled.txt [lreplace $lines $at $at "analog_code_0300 = nan"]
write transfer_falling.txt [lreplace $lines $at $at "analog_code_0300 = 0.000000000e+00"]

# A missing delay, a garbled current, and a crossing that does not add up to its code
set at [lsearch -glob $lines delay_ns_0300*]
write transfer_delay_missing.txt [lreplace $lines $at $at]
set at [lsearch -glob $lines current_through_na_0250*]
write transfer_current_garbled.txt [lreplace $lines $at $at "current_through_na_0250 = -inf"]
set at [lsearch -glob $lines crossing_code_0200*]
write transfer_crossing_garbled.txt [lreplace $lines $at $at "crossing_code_0200 = 2.890000000e+02"]

# The model's codes of the straight transfer, as its bench prints them, and one garbled
set model [lmap name $names {format "code_%s = %d" $name [expr {min(int([straight $name 2.5 1.125]), 1023)}]}]
write transfer_model.txt $model
write transfer_model_garbled.txt [lreplace $model 4 4 "code_0200 = 290.5"]
