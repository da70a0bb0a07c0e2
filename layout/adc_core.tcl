# adc_core: ramp_core and the comparator placed and wired as one cell

source layout/common.tcl

# Both cells have been drawn under build/layout by their own scripts.
start_cell adc_core

# Floorplan
# ramp_core keeps its own origin. The comparator fills the empty corner above bias_gen,
# turned upside down so that inp, vbp_comp and vdda face bias_gen's top edge. The ramp
# climbs from ramp_core's ramp pin through the gap between the mirror and the capacitor,
# so o1, o2 and out stay at the far end of the comparator from it.
set comparator_x 1.0
set comparator_bottom 56.5
set comparator_height 64.1
set comparator_top [expr {$comparator_bottom + $comparator_height}]
set core_top 176.8

box 0um 0um 0um 0um
select cell [getcell ramp_core child 0 0 parent 0um 0um]
identify core
select clear

box ${comparator_x}um ${comparator_top}um ${comparator_x}um ${comparator_top}um
select cell [getcell comparator v child 0 0 parent ${comparator_x}um ${comparator_top}um]
identify comparator
select clear

# Comparator pins, from its own script, in adc_core's coordinates
proc flipped {y} {
    return [expr {$::comparator_top - $y}]
}
set inp_x [expr {$comparator_x + 50.0}]
set vbp_x [expr {$comparator_x + 45.0}]
set inn_x [expr {$comparator_x + 53.8}]
set out_x [expr {$comparator_x + 11.0}]

# ramp
# A Metal4 riser leaves ramp_core's ramp wire at y = 9.1, climbs the clear column between
# the mirror and the capacitor with a vssa shield on each side, and turns left on Metal3
# into inp. Nothing else runs in that column.
set riser_x 58.0
set ramp_y 9.1
set turn_y 55.3
via via3 metal3 metal4 $riser_x $ramp_y
rect metal4 [expr {$riser_x - 0.3}] $ramp_y [expr {$riser_x + 0.3}] $turn_y
via via3 metal3 metal4 $riser_x $turn_y
rect metal3 [expr {$inp_x - 0.2}] [expr {$turn_y - 0.3}] [expr {$riser_x + 0.3}] [expr {$turn_y + 0.3}]
rect metal3 [expr {$inp_x - 0.2}] [expr {$turn_y - 0.3}] [expr {$inp_x + 0.2}] [expr {$comparator_bottom + 0.4}]

# Shields
# Each shield drops to the vssa rail at ramp_core's bottom edge.
foreach x [list [expr {$riser_x - 1.4}] [expr {$riser_x + 1.4}]] {
    rect metal4 [expr {$x - 0.3}] 0.2 [expr {$x + 0.3}] $turn_y
    via via1 metal1 metal2 $x 0.5 0.1 0.3
    via via2 metal2 metal3 $x 0.5
    via via3 metal3 metal4 $x 0.5
}

# vbp_comp
# From ramp_core's Metal4 port above bias_gen, left on Metal4 below the ramp's turn, then
# down a via stack to the comparator's Metal2 pin.
set bias_port_x 52.85
set bias_port_top 53.0
set vbp_y 53.8
rect metal4 [expr {$bias_port_x - 0.3}] [expr {$bias_port_top - 0.4}] [expr {$bias_port_x + 0.3}] [expr {$vbp_y + 0.3}]
rect metal4 [expr {$vbp_x - 0.3}] [expr {$vbp_y - 0.3}] [expr {$bias_port_x + 0.3}] [expr {$vbp_y + 0.3}]
via via3 metal3 metal4 $vbp_x $vbp_y
via via2 metal2 metal3 $vbp_x $vbp_y
rect metal2 [expr {$vbp_x - 0.15}] $vbp_y [expr {$vbp_x + 0.15}] [expr {$comparator_bottom + 0.4}]

# vdda
# Metal1 straps join bias_gen's top rail to the comparator's rail, which now faces it.
set bias_rail_top 50.0
foreach x {10.0 25.0 40.0} {
    rect metal1 [expr {$x - 0.5}] [expr {$bias_rail_top - 0.5}] [expr {$x + 0.5}] [expr {$comparator_bottom + 0.6}]
}

# vssa
# The comparator's Metal2 riser comes down on its left edge, and ramp_core's Metal1 vssa
# riser beside the iref trunk is carried up to meet it. Metal2 can't take the whole way,
# since iref crosses to bias_gen on Metal2 at y = 45.
set vssa_x 2.45
set vssa_join 55.3
rect metal2 $comparator_x $vssa_join [expr {$comparator_x + 0.6}] [expr {$comparator_bottom + 0.4}]
rect metal2 $comparator_x [expr {$vssa_join - 0.3}] [expr {$vssa_x + 0.3}] [expr {$vssa_join + 0.3}]
via via1 metal1 metal2 $vssa_x $vssa_join 0.1 0.3
rect metal1 [expr {$vssa_x - 0.25}] 35.0 [expr {$vssa_x + 0.25}] $vssa_join

# vin and comp
# inn runs up to the cell's top edge. out takes the short way to the left edge, because the
# output inverter's weak pull-up charges every fF of it on the rising trip.
set comp_y [expr {$comparator_top + 0.5}]
rect metal3 [expr {$inn_x - 0.2}] [expr {$comparator_top - 0.4}] [expr {$inn_x + 0.2}] $core_top
rect metal3 [expr {$out_x - 0.45}] [expr {$comparator_top - 0.4}] [expr {$out_x + 0.45}] [expr {$comp_y + 0.3}]
rect metal3 0.95 [expr {$comp_y - 0.3}] [expr {$out_x + 0.45}] [expr {$comp_y + 0.3}]

# Ports, in the subcircuit's order
pin vdda metal1 24.5 [expr {$bias_rail_top + 1.0}] 25.5 [expr {$bias_rail_top + 2.0}] 1
pin vssa metal1 [expr {$vssa_x - 0.25}] 40.0 [expr {$vssa_x + 0.25}] 41.0 2
pin iref metal3 1.0 0 1.5 0.4 3
pin vin metal3 [expr {$inn_x - 0.2}] [expr {$core_top - 0.4}] [expr {$inn_x + 0.2}] $core_top 4
pin vstart metal2 65.35 0 65.85 0.4 5
pin rst_ramp metal2 63.35 0 63.65 0.4 6
pin comp metal3 0.95 [expr {$comp_y - 0.3}] 1.35 [expr {$comp_y + 0.3}] 7

# Inner nets named as in the schematic
net_label ramp metal4 [expr {$riser_x - 0.3}] 30.0 [expr {$riser_x + 0.3}] 30.4
net_label vbp_comp metal4 48.0 [expr {$vbp_y - 0.3}] 48.4 [expr {$vbp_y + 0.3}]

select top cell
puts "adc_core bounds [box values]"
save adc_core
gds write ../gds/adc_core.gds
quit -noprompt
