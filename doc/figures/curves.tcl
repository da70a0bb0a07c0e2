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
    set result [::ramp_inl::measure $data]
    set t_low [dict get $result t_low]
    set span [expr {[dict get $result t_high] - $t_low}]
    set rows {}
    foreach t [dict get $data t] v [dict get $data v] {
        if {$t < $t_low || $t > $t_low + $span} continue
        set inl [expr {($t_low + ($v - 0.1) / 0.4 * $span - $t) / 100e-9}]
        lappend rows [list [format %.6f $v] [format %.5f $inl]]
    }
    return $rows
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
