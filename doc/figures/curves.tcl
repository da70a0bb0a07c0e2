# Datasheet curves from a run folder of the models configuration: ramp INL and Rout over the ramp

source [file join [file dirname [file normalize [info script]]] .. .. meas ramp_inl.tcl]

proc write_columns {file rows} {
    set out [open $file w]
    foreach row $rows {
        puts $out [join $row " "]
    }
    close $out
}

# INL of each sample against the end-point line, in codes, over the ramp voltage
proc inl_curve {data} {
    lmap {volts inl} [dict get [::ramp_inl::measure $data] curve] {
        list [format %.6f $volts] [format %.5f $inl]
    }
}

# The table that rout.sp prints: index, ramp voltage, Rout in GOhm
proc rout_curve {log} {
    set in [open $log]
    set rows {}
    foreach line [split [read $in] \n] {
        if {[regexp {^\s*[0-9]+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$} $line -> volts gohm]} {
            lappend rows [list $volts $gohm]
        }
    }
    close $in
    if {[llength $rows] != 46} {
        error "$log: [llength $rows] points of Rout, expected 46"
    }
    return $rows
}

lassign $argv run target
file mkdir $target
foreach corner {tt ss_cold ff_hot} {
    set data [::ramp_inl::read_data [file join $run ramp_inl $corner ramp.dat]]
    write_columns [file join $target ramp_inl_$corner.dat] [inl_curve $data]
    write_columns [file join $target rout_$corner.dat] \
        [rout_curve [file join $run rout $corner run.log]]
}
