# The kit's low-voltage PMOS models in ngspice's runnable listing, one a line

set channel [open [lindex $argv 0] r]
set text [read $channel]
close $channel

set models {}
foreach line [split [string tolower $text] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[string match n* [lindex $words 0]] && [string match *:sg13g2_lv_pmos_psp* [lindex $words 5]]} {
        lappend models [lindex $words 5]
    }
}
puts [join [lsort -unique $models] \n]
