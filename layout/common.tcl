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
