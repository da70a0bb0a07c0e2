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

# Codes of a straight transfer with errors added, a dict by name, written as the bench does
proc codes {offset gain {errors {}}} {
    global names
    lmap name $names {
        set code [straight $name $offset $gain]
        if {[dict exists $errors $name]} {set code [expr {$code + [dict get $errors $name]}]}
        format "analog_code_%s = %.9e" $name $code
    }
}

# Straight, saturating between 0.45 and 0.5 V, as at tt and ss_cold
write transfer_straight.txt [codes 2.5 1.125]

# Bows of 0.4 LSB at 0.3 V, straight to zero at 0.105 and 0.45 V, both signs
foreach {file size} {transfer_bow_up.txt 0.4 transfer_bow_down.txt -0.4} {
    set errors {}
    foreach name {0105 0125 0150 0200 0250 0300 0350 0400 0450} {
        set millivolts [scan $name %d]
        set shape [expr {$millivolts <= 300 ? ($millivolts - 105) / 195.0 : (450 - $millivolts) / 150.0}]
        dict set errors $name [expr {$size * $shape}]
    }
    write $file [codes 2.5 1.125 $errors]
}

# Unequal errors, the larger first and the larger last
write transfer_worst_first.txt [codes 2.5 1.125 {0200 0.6 0400 -0.3}]
write transfer_worst_last.txt [codes 2.5 1.125 {0200 0.3 0400 -0.6}]

# No saturation up to 0.5 V, as at ff_hot
write transfer_unsaturated.txt [codes 1.5 0.875]

# A missing input, a garbled code, and a code that falls
set lines [codes 2.5 1.125]
write transfer_missing.txt [lreplace $lines 6 6]
write transfer_garbled.txt [lreplace $lines 6 6 "analog_code_0300 = nan"]
write transfer_falling.txt [lreplace $lines 6 6 "analog_code_0300 = 0.000000000e+00"]

# The model's codes of the straight transfer, as its bench prints them, and one garbled
set model [lmap name $names {format "code_%s = %d" $name [expr {min(int([straight $name 2.5 1.125]), 1023)}]}]
write transfer_model.txt $model
write transfer_model_garbled.txt [lreplace $model 4 4 "code_0200 = 290.5"]
