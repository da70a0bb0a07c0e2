# Drawing helpers that every layout script sources from the project's root

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Port on a drawn shape of the top cell, numbered in the subcircuit's order
proc pin {name layer x1 y1 x2 y2 number} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

# Every cell is saved under build/layout, where the core's script finds the leaves. A cell's
# old copies go first, because load would read them back and the script would draw over them.
proc start_cell {cell args} {
    file mkdir build/layout build/gds
    foreach name [list $cell {*}$args] {
        file delete build/layout/$name.mag
    }
    cd build/layout
    addpath .
    load $cell
}

# A via between two metals, square, with pads around it on both metals
proc via {cut lower upper x y {cut_half 0.2} {pad_half 0.3}} {
    rect $lower [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect $upper [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect $cut [expr {$x - $cut_half}] [expr {$y - $cut_half}] [expr {$x + $cut_half}] [expr {$y + $cut_half}]
}

# A kit MOS device generated, then placed again with its own origin on x y, since getcell
# without reference points lines up the bounding box, implants included
proc device {name type w l x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 {*}$args
    select cell $name
    set definition [instance list celldef]
    delete
    getcell $definition child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# A kit MOS device kept only as a cell definition under its own name, for repeated units
proc unit_cell {cell type w l args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type generated_unit w $w l $l nf 1 guard 0 {*}$args
    set definition [instance list celldef generated_unit]
    select cell generated_unit
    delete
    cellname rename $definition $cell
}

# An instance of a cell that its own script has drawn, with its origin on x y
proc place_cell {cell name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    select cell [getcell $cell child 0 0 parent ${x}um ${y}um]
    identify $name
    select clear
}

# A label naming an inner net on a shape drawn for it
proc net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}
