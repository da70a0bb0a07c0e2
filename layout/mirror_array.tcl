# mirror_array: dummy MA M1 M1 MA dummy in one row and one n-well

source layout/common.tcl

start_cell mirror_array mirror_array_unit

# Unit device
# One 0.75/10 PMOS cell serves every position, dummies included, so that each unit has the
# same poly, diffusion and gate metal. Turned by 270 it has its drain at the bottom, its
# source at the top and its gate bars (Metal1 and Metal2) along both long sides.
unit_cell mirror_array_unit pmos 0.75 10 viasrc 0 viadrn 0

# Row
# Pitch 1.8 um keeps the Metal2 gate bars of neighbours 0.32 um apart.
set pitch 1.8
set names {dummy_left ma_left m1_left m1_right ma_right dummy_right}
for {set i 0} {$i < 6} {incr i} {
    box [expr {$i * $pitch}]um 0um [expr {$i * $pitch}]um 0um
    select cell [getcell mirror_array_unit 270]
    identify [lindex $names $i]
    select clear
}
set row_right [expr {5 * $pitch + 1.49}]

# Unit features, from the unit's lower left corner
set drain_top 0.59
set source_bottom 10.71
set source_top 10.97
set stub_left 0.595
set stub_right 0.895
set stub_x 0.745

# vdda rail over the n-well tap
set tap_bottom 11.5
set tap_top 12.1
rect nsd 0 $tap_bottom $row_right $tap_top
rect nsc 0.15 [expr {$tap_bottom + 0.15}] [expr {$row_right - 0.15}] [expr {$tap_top - 0.15}]
rect metal1 -0.4 [expr {$tap_bottom - 0.05}] [expr {$row_right + 0.4}] [expr {$tap_top + 0.05}]
rect nwell -0.4 -0.1 [expr {$row_right + 0.4}] [expr {$tap_top + 0.4}]

# Sources up to the rail
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x + $stub_left}] $source_bottom [expr {$x + $stub_right}] $tap_bottom
}

# Dummies off
# Gate bars, drain and source of each dummy are joined on Metal1 at both ends.
foreach i {0 5} {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x + 0.045}] 10.5 [expr {$x + 1.445}] $source_top
    rect metal1 [expr {$x + 0.045}] 0.33 [expr {$x + 1.445}] 0.8
}

# Drain stubs
# Every stub is the same Metal1 length and crosses the other side's track, and only its via
# differs in height, so MA and M1 see the same wiring.
set ramp_track -0.6
set ref_track -1.2
set stub_bottom [expr {$ref_track - 0.15}]
foreach i {1 2 3 4} role {ref ramp ramp ref} {
    set x [expr {$i * $pitch}]
    rect metal1 [expr {$x + $stub_left}] $stub_bottom [expr {$x + $stub_right}] $drain_top
    if {$role eq "ref"} {
        via via1 metal1 metal2 [expr {$x + $stub_x}] $ref_track 0.1 0.15
    } else {
        via via1 metal1 metal2 [expr {$x + $stub_x}] $ramp_track 0.1 0.15
    }
}

# Drain tracks and their exits
set track_left [expr {$pitch + $stub_left}]
set track_right [expr {4 * $pitch + $stub_right}]
set cell_bottom -2.0
rect metal2 $track_left [expr {$ref_track - 0.15}] $track_right [expr {$ref_track + 0.15}]
rect metal2 $track_left $cell_bottom [expr {$track_left + 0.3}] $ref_track
set ramp_exit [expr {$track_right + 0.25}]
rect metal2 $track_left [expr {$ramp_track - 0.15}] [expr {$ramp_exit + 0.3}] [expr {$ramp_track + 0.15}]
rect metal2 $ramp_exit $cell_bottom [expr {$ramp_exit + 0.3}] $ramp_track

# Gates
# A Metal2 strap joins the gate bars of the four active units, and a riser between the two
# M1 units, on the row's axis, takes vg up across the vdda rail.
set strap_y 5.65
rect metal2 [expr {$pitch + 0.005}] [expr {$strap_y - 0.15}] [expr {4 * $pitch + 1.485}] [expr {$strap_y + 0.15}]
set riser_left [expr {2 * $pitch + 1.195}]
set riser_right [expr {3 * $pitch + 0.295}]
set cell_top [expr {$tap_top + 0.4}]
rect metal2 $riser_left $strap_y $riser_right $cell_top

# Ports, in the subcircuit's order
pin vdda metal1 -0.4 [expr {$tap_bottom - 0.05}] 0 [expr {$tap_top + 0.05}] 1
pin vg metal2 $riser_left [expr {$cell_top - 0.4}] $riser_right $cell_top 2
pin d_ref metal2 $track_left $cell_bottom [expr {$track_left + 0.3}] [expr {$cell_bottom + 0.4}] 3
pin d_ramp metal2 $ramp_exit $cell_bottom [expr {$ramp_exit + 0.3}] [expr {$cell_bottom + 0.4}] 4

select top cell
puts "mirror_array bounds [box values]"
writeall force mirror_array mirror_array_unit
gds write ../gds/mirror_array.gds
quit -noprompt
