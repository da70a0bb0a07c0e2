# ramp_source: cascodes M2r and M2, each in its own n-well tied to its source

source layout/common.tcl

start_cell ramp_source ramp_source_cascode

# Cascode device
# Both cascodes are one 2/2 PMOS cell turned by 270: drain at the bottom, source at the top,
# gate bars along both sides.
unit_cell ramp_source_cascode pmos 2 2 viasrc 0 viadrn 0

# Placement
# The sources sit 5.95 um apart, as the drains of mirror_array do at its bottom edge, so the
# two cells connect with straight Metal2 when stacked. The n-wells are then 2.8 um apart,
# well above the 1.8 um that wells on different nets need.
set offsets {0 5.95}
foreach x $offsets name {m2r m2} {
    box ${x}um 0um ${x}um 0um
    select cell [getcell ramp_source_cascode 270]
    identify $name
    select clear
}
set cell_bottom -0.5
set tap_bottom 3.45
set tap_top 4.05
set cell_top [expr {$tap_top + 0.4}]
set middle 1.37

foreach x $offsets {
    # Own n-well with its tap
    rect nwell [expr {$x - 0.2}] -0.2 [expr {$x + 2.94}] $cell_top
    rect nsd [expr {$x + 0.2}] $tap_bottom [expr {$x + 2.54}] $tap_top
    rect nsc [expr {$x + 0.35}] [expr {$tap_bottom + 0.15}] [expr {$x + 2.39}] [expr {$tap_top - 0.15}]
    rect metal1 [expr {$x + 0.2}] $tap_bottom [expr {$x + 2.54}] $tap_top

    # Body to source
    rect metal1 [expr {$x + 0.44}] 2.71 [expr {$x + 2.30}] $tap_bottom

    # Source up to the top edge
    via via1 metal1 metal2 [expr {$x + $middle}] 3.75 0.1 0.15
    rect metal2 [expr {$x + $middle - 0.15}] 3.6 [expr {$x + $middle + 0.15}] $cell_top

    # Drain straight down to the bottom edge
    rect via1 [expr {$x + $middle - 0.1}] 0.36 [expr {$x + $middle + 0.1}] 0.56
    rect metal2 [expr {$x + $middle - 0.15}] $cell_bottom [expr {$x + $middle + 0.15}] 0.61
}

# Gates
# One Metal2 strap across both cascodes carries vb2 to both side edges.
set strap_y 1.65
set right [expr {[lindex $offsets 1] + 2.94}]
rect metal2 -0.2 [expr {$strap_y - 0.15}] $right [expr {$strap_y + 0.15}]

# Ports, in the subcircuit's order
set ramp_x [expr {[lindex $offsets 1] + $middle}]
pin d_ref metal2 [expr {$middle - 0.15}] [expr {$cell_top - 0.4}] [expr {$middle + 0.15}] $cell_top 1
pin d_ramp metal2 [expr {$ramp_x - 0.15}] [expr {$cell_top - 0.4}] [expr {$ramp_x + 0.15}] $cell_top 2
pin vb2 metal2 -0.2 [expr {$strap_y - 0.15}] 0.2 [expr {$strap_y + 0.15}] 3
pin iref metal2 [expr {$middle - 0.15}] $cell_bottom [expr {$middle + 0.15}] [expr {$cell_bottom + 0.4}] 4
pin ramp metal2 [expr {$ramp_x - 0.15}] $cell_bottom [expr {$ramp_x + 0.15}] [expr {$cell_bottom + 0.4}] 5

select top cell
puts "ramp_source bounds [box values]"
writeall force ramp_source ramp_source_cascode
gds write ../gds/ramp_source.gds
quit -noprompt
