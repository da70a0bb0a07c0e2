# ramp_core: the four core leaves placed and wired as one cell

source layout/common.tcl

# The leaves' own scripts have drawn them under build/layout.
start_cell ramp_core

# Floorplan
# The capacitor takes the right of the cell. The cascodes sit under the mirror against the
# capacitor's lower left corner, where its reset switch is, so the ramp wire between M2 and
# the switch is about 6 um long. bias_gen sits above the mirror, and the iref trunk runs up
# the left edge. iref, vssa, vstart and rst_ramp leave at the bottom edge.
set trunk_x 1.25
set bias_x 3.5
set bias_y 35.0
set bias_width 49.0
set mirror_x [expr {$bias_x + $bias_width - 10.89}]
set mirror_y 18.9
set source_x [expr {$mirror_x + 1.175}]
set source_y [expr {$mirror_y - 6.4}]
set cap_x [expr {$mirror_x + 10.89 + 3.0}]

place_cell mirror_array mirror $mirror_x $mirror_y
place_cell ramp_source source $source_x $source_y
place_cell bias_gen bias $bias_x $bias_y
place_cell ramp_cap cap $cap_x 0

# ramp
# M2's drain drops on Metal2 and meets the switch's ramp port on Metal3, at the same height.
set ramp_x [expr {$source_x + 7.32}]
set ramp_y 9.1
rect metal2 [expr {$ramp_x - 0.15}] [expr {$ramp_y - 0.3}] [expr {$ramp_x + 0.15}] [expr {$source_y - 0.4}]
via via2 metal2 metal3 $ramp_x $ramp_y
rect metal3 [expr {$ramp_x - 0.3}] 8.8 [expr {$cap_x + 0.4}] 9.4

# iref trunk
# vg of the mirror, the drain of M2r and vg of bias_gen are one net, iref, which the trunk
# joins on Metal3 and takes down to the bottom edge.
set iref_x [expr {$source_x + 1.37}]
set iref_y 10.3
rect metal2 [expr {$iref_x - 0.15}] [expr {$iref_y - 0.3}] [expr {$iref_x + 0.15}] [expr {$source_y - 0.4}]
via via2 metal2 metal3 $iref_x $iref_y
rect metal3 [expr {$trunk_x - 0.25}] [expr {$iref_y - 0.25}] [expr {$iref_x + 0.3}] [expr {$iref_y + 0.25}]

set gate_x [expr {$mirror_x + 5.245}]
set gate_y 32.75
rect metal2 [expr {$gate_x - 0.45}] [expr {$mirror_y + 12.4}] [expr {$gate_x + 0.45}] [expr {$gate_y + 0.3}]
via via2 metal2 metal3 $gate_x $gate_y
rect metal3 [expr {$trunk_x - 0.25}] [expr {$gate_y - 0.25}] [expr {$gate_x + 0.3}] [expr {$gate_y + 0.25}]

set bias_vg_y [expr {$bias_y + 10.125}]
rect metal2 [expr {$trunk_x - 0.3}] [expr {$bias_vg_y - 0.2}] [expr {$bias_x + 0.4}] [expr {$bias_vg_y + 0.2}]
via via2 metal2 metal3 $trunk_x $bias_vg_y
rect metal3 [expr {$trunk_x - 0.25}] 0 [expr {$trunk_x + 0.25}] [expr {$bias_vg_y + 0.3}]

# vb2
# From bias_gen's right edge down the gap beside the mirror to the cascodes' gate strap.
set vb2_x 53.85
set vb2_y [expr {$bias_y + 7.75}]
set strap_y [expr {$source_y + 1.65}]
rect metal3 [expr {$bias_x + $bias_width - 0.4}] [expr {$vb2_y - 0.25}] [expr {$vb2_x + 0.25}] [expr {$vb2_y + 0.25}]
rect metal3 [expr {$vb2_x - 0.25}] [expr {$strap_y - 0.3}] [expr {$vb2_x + 0.25}] [expr {$vb2_y + 0.25}]
via via2 metal2 metal3 $vb2_x $strap_y
rect metal2 [expr {$source_x + 8.89 - 0.4}] [expr {$strap_y - 0.15}] $vb2_x [expr {$strap_y + 0.15}]

# vbp_comp
# It climbs on Metal4 from bias_gen's right edge, clear of vb2, to its port above bias_gen.
set comp_x 52.85
set comp_y [expr {$bias_y + 6.45}]
set comp_top [expr {$bias_y + 18.0}]
rect metal3 [expr {$bias_x + $bias_width - 0.4}] [expr {$comp_y - 0.25}] [expr {$comp_x + 0.3}] [expr {$comp_y + 0.25}]
via via3 metal3 metal4 $comp_x $comp_y
rect metal4 [expr {$comp_x - 0.3}] $comp_y [expr {$comp_x + 0.3}] $comp_top

# vdda
# A Metal1 riser in the gap joins the rails of the mirror and of bias_gen.
set vdda_left 52.8
set vdda_right 53.3
rect metal1 [expr {$mirror_x + 10.5}] [expr {$mirror_y + 11.45}] $vdda_right [expr {$mirror_y + 12.15}]
rect metal1 [expr {$bias_x + $bias_width - 0.4}] [expr {$bias_y + 14.0}] $vdda_right [expr {$bias_y + 15.0}]
rect metal1 $vdda_left [expr {$mirror_y + 11.45}] $vdda_right [expr {$bias_y + 15.0}]

# vssa
# bias_gen's rail comes down the left side and runs along the bottom edge into the
# capacitor's rail.
set vssa_left 2.2
rect metal1 $vssa_left [expr {$bias_y}] [expr {$bias_x + 0.4}] [expr {$bias_y + 1.0}]
rect metal1 $vssa_left 0 [expr {$vssa_left + 0.5}] [expr {$bias_y + 1.0}]
rect metal1 $vssa_left 0 [expr {$cap_x + 1.0}] 1.0

# Ports, in the subcircuit's order
pin vdda metal1 $vdda_left [expr {$bias_y + 1.0}] $vdda_right [expr {$bias_y + 2.0}] 1
pin vssa metal1 $vssa_left 0 [expr {$vssa_left + 0.5}] 1.0 2
pin iref metal3 [expr {$trunk_x - 0.25}] 0 [expr {$trunk_x + 0.25}] 0.4 3
pin ramp metal3 [expr {$cap_x - 1.0}] 8.8 [expr {$cap_x - 0.5}] 9.4 4
pin vstart metal2 [expr {$cap_x + 9.85}] 0 [expr {$cap_x + 10.35}] 0.4 5
pin rst_ramp metal2 [expr {$cap_x + 7.85}] 0 [expr {$cap_x + 8.15}] 0.4 6
pin vbp_comp metal4 [expr {$comp_x - 0.3}] [expr {$comp_top - 0.4}] [expr {$comp_x + 0.3}] $comp_top 7

# Inner nets named as in the schematic
set top_of_source [expr {$source_y + 4.45}]
net_label d_ref metal2 [expr {$source_x + 1.22}] [expr {$top_of_source - 0.2}] [expr {$source_x + 1.52}] $top_of_source
net_label d_ramp metal2 [expr {$source_x + 7.17}] [expr {$top_of_source - 0.2}] [expr {$source_x + 7.47}] $top_of_source
net_label vb2 metal3 [expr {$vb2_x - 0.25}] 20.0 [expr {$vb2_x + 0.25}] 20.4

select top cell
puts "ramp_core bounds [box values]"
save ramp_core
gds write ../gds/ramp_core.gds
quit -noprompt
