# comparator: PMOS pair over its NMOS mirror, the bridge and the second stage below, tail and CB on top

source layout/common.tcl

proc via1 {x y} { via via1 metal1 metal2 $x $y 0.1 0.15 }
proc via2 {x y} { via via2 metal2 metal3 $x $y 0.1 0.15 }

# Stacked Via1 and Via2, with a Metal2 pad large enough for M2.d
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

start_cell comparator comparator_pair comparator_mirror comparator_m5 comparator_bridge comparator_bias_unit

# Units
# Every unit is contacted on its gate at the top only, so its drain and source leave at the
# bottom. The generators' own vias are left out, because their Metal2 pads fail M2.d.
set plain {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}
unit_cell comparator_pair pmos 4 1 nf 2 {*}$plain
unit_cell comparator_mirror nmos 10 2.5 {*}$plain
unit_cell comparator_m5 nmos 1.98 7 nf 2 {*}$plain
unit_cell comparator_bridge nmos 0.15 10 {*}$plain
unit_cell comparator_bias_unit pmos 1 2 {*}$plain

set width 54.0
set height 64.1

# Input pair
# Two-finger cells A B B A A B B A, A for M1 and B for M2, between two dummy cells, all in one
# orientation. The middle strip of a cell is the drain that its two fingers share, and the
# outer strips are sources on tail. Drains leave downwards and gates upwards on stubs of equal
# length that cross both tracks, and only the via differs.
set pair_y 27.2
set pair_x {14.2 18.4 22.6 26.8 31.0 35.2 39.4 43.6}
set pair_role {inp inn inn inp inp inn inn inp}
set dummy_x {10.0 47.8}
foreach x $pair_x i {1 2 3 4 5 6 7 8} {
    place_cell comparator_pair pair_$i $x $pair_y
}
foreach x $dummy_x side {left right} {
    place_cell comparator_pair pair_dummy_$side $x $pair_y
}

set x1_y 23.7
set o1_y 23.0
set stub_bottom 22.7
set inn_y [expr {$pair_y + 3.3}]
set inp_y [expr {$pair_y + 4.1}]
set tail_y $pair_y
set pair_bottom [expr {$pair_y - 2.025}]
set gate_top [expr {$pair_y + 2.45}]
set gate_via_y [expr {$pair_y + 2.3}]

foreach x $pair_x role $pair_role {
    # Drain stub
    rect metal1 [expr {$x - 0.13}] $stub_bottom [expr {$x + 0.13}] $pair_bottom
    if {$role eq "inp"} {
        via1 $x $x1_y
    } else {
        via1 $x $o1_y
    }

    # Sources to tail
    foreach side {-1.38 1.38} {
        via1 [expr {$x + $side}] $tail_y
    }

    # Gate bars joined, stub up to the gate tracks
    rect metal1 [expr {$x - 1.17}] [expr {$pair_y + 2.045}] [expr {$x + 1.17}] $gate_top
    via1 $x $gate_via_y
    rect metal2 [expr {$x - 0.15}] [expr {$gate_via_y - 0.15}] [expr {$x + 0.15}] [expr {$inp_y + 0.35}]
    if {$role eq "inp"} {
        via2 $x $inp_y
    } else {
        via2 $x $inn_y
    }
}

# Dummies off, gate, drain and source on tail
foreach x $dummy_x {
    rect metal1 [expr {$x - 1.51}] [expr {$pair_y + 1.6}] [expr {$x + 1.51}] [expr {$pair_y + 2.205}]
    via1 [expr {$x + 1.38}] $tail_y
}

# n-well on tail, tied at both ends and along a strip above the gates, so that no part of the
# pair lies more than 20 um from a tie (LU.a)
set tap_x {6.2 51.6}
set tap_top [expr {$pair_y + 3.25}]
foreach x $tap_x {
    rect ntap [expr {$x - 0.4}] [expr {$pair_y - 2.0}] [expr {$x + 0.4}] $tap_top
    rect ntapc [expr {$x - 0.2}] [expr {$pair_y - 1.8}] [expr {$x + 0.2}] [expr {$tap_top - 0.2}]
    via1 $x $tail_y
}
rect ntap 5.8 [expr {$tap_top - 0.5}] 52.0 $tap_top
rect ntapc 6.0 [expr {$tap_top - 0.35}] 51.8 [expr {$tap_top - 0.15}]
rect nwell 5.4 [expr {$pair_y - 2.5}] 52.4 [expr {$tap_top + 0.35}]
rect metal2 5.85 [expr {$tail_y - 0.15}] 51.95 [expr {$tail_y + 0.15}]

# Drain and gate tracks
# o1 spans the B stubs, where its Metal3 riser from M5 and the bridge lands, and x1 runs right
# to its drop into the mirror, past the end of o1.
rect metal2 18.25 [expr {$o1_y - 0.15}] 39.55 [expr {$o1_y + 0.15}]
rect metal3 18.25 [expr {$inn_y - 0.2}] $width [expr {$inn_y + 0.2}]
rect metal3 14.05 [expr {$inp_y - 0.2}] 50.2 [expr {$inp_y + 0.2}]

# Mirror row
# The stacks M3a to M3d and M4a to M4d take the pair's pattern, A on M3 and B on M4, between two
# dummies: dummy 3a 4a 4b 3b 3c 4c 4d 3d dummy. Neighbours in a stack are bridged on Metal1,
# the others meet on two Metal2 tracks under the row.
set mirror_y 16.8
set mirror_x0 18.0
set pitch 3.8
for {set i 0} {$i < 10} {incr i} {
    place_cell comparator_mirror mirror_$i [expr {$mirror_x0 + $i * $pitch}] $mirror_y
}
proc drain_x {i} { expr {$::mirror_x0 + $i * $::pitch - 1.44} }
proc source_x {i} { expr {$::mirror_x0 + $i * $::pitch + 1.44} }
set strip_bottom [expr {$mirror_y - 5.025}]
set strip_top [expr {$mirror_y + 4.835}]
set bar_bottom [expr {$mirror_y + 5.045}]
set bar_top [expr {$mirror_y + 5.205}]

# Strip down to a Metal2 track or to the vssa rail
proc strip_down {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] $::strip_bottom
}

# Series links on tracks
set link_y 10.75
set cross_y 11.4
foreach {from to y} [list 1 4 $link_y 5 8 $link_y 3 6 $cross_y] {
    set x_from [source_x $from]
    set x_to [drain_x $to]
    strip_down $x_from $y
    strip_down $x_to $y
    via1 $x_from $y
    via1 $x_to $y
    rect metal2 [expr {$x_from - 0.15}] [expr {$y - 0.15}] [expr {$x_to + 0.15}] [expr {$y + 0.15}]
}

# Series links between neighbours
foreach i {2 4 6} {
    rect metal1 [expr {[source_x $i] - 0.13}] [expr {$mirror_y - 0.2}] [expr {[drain_x [expr {$i + 1}]] + 0.13}] [expr {$mirror_y + 0.2}]
}

# Gates and the diode M3a on x1
rect metal1 [expr {[drain_x 1] - 0.13}] $bar_bottom [expr {$mirror_x0 + 8 * $pitch + 1.23}] $bar_top
rect metal1 [expr {[drain_x 1] - 0.13}] $strip_top [expr {[drain_x 1] + 0.13}] $bar_top

# M4d, M3d and the dummies to vssa
set local_rail_y 9.7
foreach x [list [source_x 7] [source_x 8] [drain_x 0] [drain_x 9]] {
    strip_down $x $local_rail_y
}
foreach i {0 9} {
    set x [expr {$mirror_x0 + $i * $pitch}]
    rect metal1 [expr {$x - 1.57}] [expr {$strip_top - 0.05}] [expr {$x + 1.57}] $bar_top
}

# x1 and o1 up to the pair's tracks
set x1_drop [expr {$mirror_x0 + 8 * $pitch}]
via1 $x1_drop [expr {$bar_bottom - 0.02}]
rect metal2 [expr {$x1_drop - 0.15}] [expr {$bar_bottom - 0.17}] [expr {$x1_drop + 0.15}] [expr {$x1_y + 0.15}]
rect metal2 14.05 [expr {$x1_y - 0.15}] [expr {$x1_drop + 0.15}] [expr {$x1_y + 0.15}]
set o1_drop [drain_x 2]
via1 $o1_drop [expr {$mirror_y + 4.0}]
rect metal2 [expr {$o1_drop - 0.15}] [expr {$mirror_y + 3.85}] [expr {$o1_drop + 0.15}] [expr {$o1_y + 0.15}]

# vssa rails with their substrate taps
# The local rail under the mirror ties the mirror's body and takes its vssa strips, and it
# reaches the bottom rail down the gap left of M5.
rect metal1 0 0 53.4 1.0
rect ptap 14.8 0.05 53.2 0.95
rect ptapc 15.0 0.3 53.0 0.7
rect metal1 14.9 [expr {$local_rail_y - 0.5}] 53.4 [expr {$local_rail_y + 0.5}]
rect ptap 15.5 [expr {$local_rail_y - 0.45}] 53.2 [expr {$local_rail_y + 0.45}]
rect ptapc 15.7 [expr {$local_rail_y - 0.2}] 53.0 [expr {$local_rail_y + 0.2}]
rect metal1 14.9 0.5 15.2 $local_rail_y

# Bridge
# MBa to MBc run right to left in the upper row and MBd runs back under MBc, each source pad
# joined on Metal1 to the next drain pad. x1 leaves MBa's end on Metal2 for the x1 drop, and
# o1 leaves MBd's end on the Metal3 riser that also takes M5's gate.
set bridge_pitch 11.2
set bridge_upper_y 7.0
set bridge_lower_y 5.75
set bridge_x {47.27 36.07 24.87}
set bridge_last_x 24.87
foreach x $bridge_x i {a b c} {
    place_cell comparator_bridge mb$i $x $bridge_upper_y
}
place_cell comparator_bridge mbd $bridge_last_x $bridge_lower_y
proc pad_bar {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.18}] $x2 [expr {$y - 0.02}]
}
foreach x [lrange $bridge_x 0 end-1] next [lrange $bridge_x 1 end] {
    pad_bar [expr {$next + 5.09}] [expr {$x - 5.09}] $bridge_upper_y
}

# MBc down to MBd round the left ends, clear of MBd's gate contact
set jog_x 19.0
pad_bar $jog_x [expr {$bridge_last_x - 5.09}] $bridge_upper_y
pad_bar $jog_x [expr {$bridge_last_x - 5.09}] $bridge_lower_y
rect metal1 $jog_x [expr {$bridge_lower_y - 0.18}] [expr {$jog_x + 0.26}] [expr {$bridge_upper_y - 0.02}]

# Ends
set o1_riser_x 30.75
set x1_riser_x 53.0
pad_bar [expr {$bridge_last_x + 5.09}] [expr {$o1_riser_x + 0.15}] $bridge_lower_y
via12 $o1_riser_x [expr {$bridge_lower_y - 0.1}]
pad_bar [expr {[lindex $bridge_x 0] + 5.09}] [expr {$x1_riser_x + 0.15}] $bridge_upper_y
via1 $x1_riser_x [expr {$bridge_upper_y - 0.1}]
rect metal2 [expr {$x1_riser_x - 0.15}] [expr {$bridge_upper_y - 0.25}] [expr {$x1_riser_x + 0.15}] 22.7
rect metal2 [expr {$x1_drop - 0.15}] 22.4 [expr {$x1_riser_x + 0.15}] 22.7

# Bridge gates to vdda on a Metal2 line from the left edge's riser
set vdda_line_y 8.9
foreach x $bridge_x {
    via1 $x [expr {$bridge_upper_y + 0.205}]
    rect metal2 [expr {$x - 0.15}] [expr {$bridge_upper_y + 0.055}] [expr {$x + 0.15}] $vdda_line_y
}
via1 $bridge_last_x [expr {$bridge_lower_y + 0.205}]
rect metal2 [expr {$bridge_last_x - 0.15}] [expr {$bridge_lower_y + 0.055}] [expr {$bridge_last_x + 0.15}] $vdda_line_y
via1 1.6 $vdda_line_y
rect metal2 1.45 [expr {$vdda_line_y - 0.15}] [expr {[lindex $bridge_x 0] + 0.15}] [expr {$vdda_line_y + 0.15}]

# Second stage
# M5 lies under the bridge, with its gate bars joined and led up to the o1 riser. M8 sits
# above the load well of M6 and M7.
set m5_x 24.5
set m5_y 2.9
place_cell comparator_m5 m5 $m5_x $m5_y
foreach x [list [expr {$m5_x - 7.38}] [expr {$m5_x + 7.38}]] {
    rect metal1 [expr {$x - 0.13}] 0.5 [expr {$x + 0.13}] [expr {$m5_y - 0.85}]
}
via1 $m5_x $m5_y
rect metal2 [expr {$m5_x - 0.15}] [expr {$m5_y - 0.15}] [expr {$m5_x + 0.15}] 5.35
rect metal1 [expr {$m5_x - 7.17}] [expr {$m5_y + 1.035}] [expr {$m5_x + 7.17}] [expr {$m5_y + 1.195}]
rect metal1 [expr {$o1_riser_x - 0.15}] [expr {$m5_y + 1.035}] [expr {$o1_riser_x + 0.15}] [expr {$m5_y + 1.75}]
via12 $o1_riser_x [expr {$m5_y + 1.6}]
rect metal3 [expr {$o1_riser_x - 0.15}] [expr {$m5_y + 1.45}] [expr {$o1_riser_x + 0.15}] [expr {$o1_y + 0.15}]
via2 $o1_riser_x $o1_y

set stage_y 7.6
device m8 nmos 0.5 0.13 11.0 $stage_y {*}$plain

# M8 source to vssa
set local_y 6.5
rect metal1 10.9 [expr {$local_y - 0.2}] 15.2 [expr {$local_y + 0.2}]
rect metal1 11.125 [expr {$local_y - 0.2}] 11.385 [expr {$stage_y - 0.275}]

# M6 and M7
set load_y 3.6
set load_x {3.5 6.5 9.5}
foreach x $load_x i {1 2 3} {
    place_cell comparator_bias_unit m6_$i $x $load_y
}
device m7 pmos 0.15 2 12.5 $load_y {*}$plain
rect nwell 1.8 1.2 14.3 4.4

# vdda rail of the load well, sources down to it
rect metal1 1.3 1.5 13.9 2.1
rect ntap 2.3 1.55 13.6 2.05
rect ntapc 2.5 1.7 13.4 1.9
foreach x $load_x {
    rect metal1 [expr {$x + 1.06}] 2.0 [expr {$x + 1.32}] [expr {$load_y - 0.525}]
}
rect metal1 13.59 2.0 13.85 [expr {$load_y - 0.18}]

# vbp_comp on the M6 gates
rect metal1 [expr {[lindex $load_x 0] - 0.98}] [expr {$load_y + 0.545}] [expr {[lindex $load_x end] + 0.98}] [expr {$load_y + 0.705}]
set bias_via_x [lindex $load_x 1]
set bias_via_y [expr {$load_y + 0.625}]
via12 $bias_via_x $bias_via_y

# o2: M6 drains, M7 and M8 gates
set o2_y 5.2
set o2_x 12.76
foreach x $load_x {
    set drain [expr {$x - 1.19}]
    via1 $drain [expr {$load_y - 0.1}]
    rect metal2 [expr {$drain - 0.15}] [expr {$load_y - 0.25}] [expr {$drain + 0.15}] [expr {$o2_y + 0.15}]
}
rect metal2 [expr {[lindex $load_x 0] - 1.34}] [expr {$o2_y - 0.15}] [expr {$m5_x + 0.15}] [expr {$o2_y + 0.15}]
via1 $o2_x [expr {$load_y + 0.205}]
rect metal2 [expr {$o2_x - 0.15}] [expr {$load_y + 0.055}] [expr {$o2_x + 0.15}] [expr {$stage_y + 0.9}]
rect metal1 10.85 [expr {$stage_y + 0.295}] 11.15 [expr {$stage_y + 0.9}]
via1 11.0 [expr {$stage_y + 0.75}]
rect metal2 10.85 [expr {$stage_y + 0.6}] [expr {$o2_x + 0.15}] [expr {$stage_y + 0.9}]

# out: M7 and M8 drains, down to the bottom edge on Metal3
set out_left 10.55
set out_right 11.45
rect metal1 11.15 [expr {$load_y - 1.0}] 11.41 [expr {$load_y - 0.02}]
via12 11.28 [expr {$load_y - 0.85}]
via12 10.745 [expr {$stage_y - 0.1}]
rect metal3 $out_left 0 $out_right [expr {$stage_y + 0.05}]

# Tail source
# tail_units units of the 1/2 bias diode in rows of four over their own vdda rails, drains on
# a Metal2 bus in each row, gates on a Metal1 bus that vbp_comp reaches at the right end.
set tail_units 11
set tail_x0 36.0
set riser_x 33.1
set tail_y0 35.0
set tail_pitch 3.0
set tail_row 3.2
for {set k 0} {$k < $tail_units} {incr k} {
    set x [expr {$tail_x0 + ($k % 4) * $tail_pitch}]
    set y [expr {$tail_y0 + ($k / 4) * $tail_row}]
    place_cell comparator_bias_unit mt_$k $x $y
    rect metal1 [expr {$x + 1.06}] [expr {$y - 1.2}] [expr {$x + 1.32}] [expr {$y - 0.525}]
    via1 [expr {$x - 1.19}] [expr {$y - 0.1}]
}
set tail_right [expr {$tail_x0 + 3 * $tail_pitch}]
for {set r 0} {$r < 3} {incr r} {
    set y [expr {$tail_y0 + $r * $tail_row}]
    rect metal1 34.6 [expr {$y - 1.7}] 47.2 [expr {$y - 1.1}]
    rect ntap 34.8 [expr {$y - 1.65}] 46.0 [expr {$y - 1.15}]
    rect ntapc 35.0 [expr {$y - 1.5}] 45.8 [expr {$y - 1.3}]
    rect metal2 [expr {$riser_x - 0.15}] [expr {$y - 0.25}] [expr {$tail_right - 1.04}] [expr {$y + 0.05}]
    rect metal1 [expr {$tail_x0 - 0.98}] [expr {$y + 0.545}] [expr {$tail_right + 0.98}] [expr {$y + 0.705}]
    rect metal1 [expr {$tail_right - 0.15}] [expr {$y + 0.545}] [expr {$tail_right + 0.15}] [expr {$y + 0.95}]
    via1 $tail_right [expr {$y + 0.8}]
}
rect nwell 34.2 [expr {$tail_y0 - 2.0}] 46.8 [expr {$tail_y0 + 2 * $tail_row + 0.8}]

# tail up from the pair, between the gate stubs of cells 5 and 6
rect metal2 [expr {$riser_x - 0.15}] [expr {$tail_y - 0.15}] [expr {$riser_x + 0.15}] [expr {$tail_y0 + 2 * $tail_row + 0.05}]

# vdda up the right of the tail rows
rect metal1 46.6 [expr {$tail_y0 - 1.7}] 47.2 $height

# Bias capacitor
# One 28 um cap_cmim, top plate on vbp_comp, bottom plate (Metal5) on vdda. The generator keeps
# its own Metal5 enclosure, and nothing else is drawn on Metal5 within 0.6 um of its plate.
set cap_x 16.9
set cap_y 48.1
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cb w 28 l 28
select cell cb
set definition [instance list celldef]
delete
getcell $definition child 0 0 parent ${cap_x}um ${cap_y}um
identify cb
select clear

# Top plate out to a Metal5 island on each side through TopVia1
proc top_plate_tap {island_x island_y strap_x1 strap_x2} {
    rect metal6 $strap_x1 [expr {$island_y - 0.85}] $strap_x2 [expr {$island_y + 0.85}]
    rect metal5 [expr {$island_x - 0.65}] [expr {$island_y - 0.65}] [expr {$island_x + 0.65}] [expr {$island_y + 0.65}]
    rect via5 [expr {$island_x - 0.65}] [expr {$island_y - 0.65}] [expr {$island_x + 0.65}] [expr {$island_y + 0.65}]
    via via4 metal4 metal5 $island_x $island_y 0.1 0.3
    via via3 metal3 metal4 $island_x $island_y 0.1 0.3
}
top_plate_tap 0.95 $cap_y 0 3.6
top_plate_tap 32.75 43.35 30.0 33.6

# vbp_comp down the left edge to the M6 gates
rect metal3 0.45 [expr {$bias_via_y - 0.15}] 0.95 $cap_y
rect metal3 0.45 [expr {$bias_via_y - 0.15}] [expr {$bias_via_x + 0.15}] [expr {$bias_via_y + 0.15}]

# vbp_comp across to the tail gates and up to the top edge
set bias_y 43.35
via2 32.75 $bias_y
rect metal2 32.45 [expr {$bias_y - 0.15}] [expr {$tail_right + 0.15}] [expr {$bias_y + 0.15}]
rect metal2 [expr {$tail_right - 0.15}] [expr {$tail_y0 + 0.65}] [expr {$tail_right + 0.15}] $height

# Bottom plate up to the vdda rail on the top edge
set rail_bottom 63.3
rect metal1 0 $rail_bottom 47.2 $height
rect metal5 [expr {$cap_x - 0.7}] [expr {$cap_y + 14.0}] [expr {$cap_x + 0.7}] $height
foreach {cut lower upper} {via4 metal4 metal5 via3 metal3 metal4 via2 metal2 metal3 via1 metal1 metal2} {
    via $cut $lower $upper $cap_x 63.7 0.1 0.3
}

# vdda down the left edge to the load well
rect metal1 1.3 1.5 1.9 $height

# vssa up the left edge to the top
via1 0.3 0.5
rect metal2 0 0.35 0.6 $height

# inp up and inn down at the right
rect metal3 49.8 [expr {$inp_y - 0.2}] 50.2 $height
rect metal3 53.6 0 $width [expr {$inn_y + 0.2}]

# Ports, in the subcircuit's order
pin vdda metal1 23.0 $rail_bottom 24.0 $height 1
pin vssa metal2 0 [expr {$height - 0.4}] 0.6 $height 2
pin vbp_comp metal2 [expr {$tail_right - 0.15}] [expr {$height - 0.4}] [expr {$tail_right + 0.15}] $height 3
pin inp metal3 49.8 [expr {$height - 0.4}] 50.2 $height 4
pin inn metal3 53.6 0 $width 0.4 5
pin out metal3 $out_left 0 $out_right 0.4 6

# Inner nets named as in the schematic
net_label tail metal2 [expr {$riser_x - 0.15}] 31.8 [expr {$riser_x + 0.15}] 32.1
net_label x1 metal2 [expr {$x1_riser_x - 0.15}] 15.0 [expr {$x1_riser_x + 0.15}] 15.3
net_label o1 metal2 20.0 [expr {$o1_y - 0.15}] 20.3 [expr {$o1_y + 0.15}]
net_label o2 metal2 7.0 [expr {$o2_y - 0.15}] 7.3 [expr {$o2_y + 0.15}]

select top cell
puts "comparator bounds [box values]"
writeall force comparator {*}[cellname list children comparator]
gds write ../gds/comparator.gds
quit -noprompt
