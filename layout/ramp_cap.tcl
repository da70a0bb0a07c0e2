# ramp_cap: 20 cap_cmim units (4 x 5) and the reset switch below their bottom edge

source layout/common.tcl

proc place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select clear
}

start_cell ramp_cap

# Capacitor array
# The generator stops at 30 um a side, so the 25.6 pF are 20 units of 29.16 um. Its own
# spacing and Metal5 enclosure are kept, since the kit's deck checks only MIM.c and MIM.d.
set array_x 10.0
set array_y 22.0
box 0 0 0 0
magic::gencell sg13g2::cap_cmim array w 29.16 l 29.16 nx 4 ny 5
place array $array_x $array_y
set array_right [expr {$array_x + 123.24}]
set columns {}
for {set i 0} {$i < 4} {incr i} {
    lappend columns [expr {$array_x + 15.18 + 30.96 * $i}]
}

# Bottom plates to vssa
rect metal5 $array_x 19.5 $array_right 22.8

# Top plates to ramp
foreach x $columns {
    rect metal6 [expr {$x - 0.82}] 16.0 [expr {$x + 0.82}] 22.1
}
rect metal6 6.9 15.5 [expr {[lindex $columns end] + 0.82}] 17.5

# Reset switch
# The gate is contacted only on the outer (lower) side, so rst_ramp leaves the switch away
# from ramp and runs down between two vssa shields. The generator's guard ring breaks pSD.j
# when the upper gate contact is left out, so the switch has no ring and its taps sit in
# the vssa rail.
set switch_x 8.0
set switch_y 4.5
device switch nmos 1 0.13 $switch_x $switch_y topc 0 botc 1

# Ramp from the drain up to the top plates
set drain_x [expr {$switch_x - 0.255}]
rect metal2 [expr {$drain_x - 0.1}] [expr {$switch_y - 0.27}] [expr {$drain_x + 0.1}] 6.4
rect metal2 [expr {$drain_x - 0.3}] 6.2 [expr {$drain_x + 0.3}] 9.0
rect via2 [expr {$drain_x - 0.2}] 8.2 [expr {$drain_x + 0.2}] 8.6
rect metal3 [expr {$drain_x - 0.3}] 8.1 [expr {$drain_x + 0.3}] 10.2
rect via3 [expr {$drain_x - 0.2}] 9.6 [expr {$drain_x + 0.2}] 10.0
rect metal4 [expr {$drain_x - 0.3}] 9.5 [expr {$drain_x + 0.3}] 11.6
rect via4 [expr {$drain_x - 0.2}] 11.0 [expr {$drain_x + 0.2}] 11.4
rect metal5 [expr {$drain_x - 0.65}] 10.9 [expr {$drain_x + 0.65}] 16.0
rect via5 [expr {$drain_x - 0.65}] 14.7 [expr {$drain_x + 0.65}] 16.0
rect metal6 [expr {$drain_x - 0.85}] 14.5 [expr {$drain_x + 0.85}] 17.5

# Ramp port on Metal3 at the left edge
rect metal3 0 8.8 [expr {$drain_x - 0.3}] 9.4

# vssa rail along the bottom edge
rect metal1 0 0 $array_right 1.0

# Substrate taps under the rail, 4 um from the switch
rect ptap 0.5 0.05 20.0 0.95
rect ptapc 0.7 0.3 19.8 0.7

# rst_ramp straight down from the gate contact
set shield_top [expr {$switch_y - 1.375}]
rect metal2 [expr {$switch_x - 0.1}] [expr {$switch_y - 0.77}] [expr {$switch_x + 0.1}] [expr {$switch_y - 0.48}]
rect metal2 [expr {$switch_x - 0.1}] 0 [expr {$switch_x + 0.1}] [expr {$switch_y - 0.6}]
rect metal2 [expr {$switch_x - 0.15}] 0 [expr {$switch_x + 0.15}] $shield_top

# vssa shields on both sides of rst_ramp
foreach side {-1 1} {
    set x [expr {$switch_x + $side * 1.0}]
    rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $shield_top
    rect via1 [expr {$x - 0.2}] 0.3 [expr {$x + 0.2}] 0.7
}

# vstart from the source, out on the right of the shields
set source_x [expr {$switch_x + 0.255}]
rect metal2 [expr {$source_x - 0.1}] [expr {$switch_y - 0.27}] [expr {$source_x + 0.1}] [expr {$switch_y + 0.46}]
rect metal2 [expr {$source_x - 0.1}] [expr {$switch_y + 0.0}] [expr {$switch_x + 2.35}] [expr {$switch_y + 0.46}]
rect metal2 [expr {$switch_x + 1.85}] 0 [expr {$switch_x + 2.35}] [expr {$switch_y + 0.46}]

# Bottom plates down to the rail at the right end
set x [expr {$array_right - 2.0}]
rect metal5 [expr {$x - 0.8}] 11.0 [expr {$x + 0.8}] 22.8
rect via4 [expr {$x - 0.3}] 11.4 [expr {$x + 0.3}] 12.0
rect metal4 [expr {$x - 0.5}] 8.0 [expr {$x + 0.5}] 12.2
rect via3 [expr {$x - 0.3}] 8.2 [expr {$x + 0.3}] 8.8
rect metal3 [expr {$x - 0.5}] 4.0 [expr {$x + 0.5}] 9.0
rect via2 [expr {$x - 0.3}] 4.2 [expr {$x + 0.3}] 4.8
rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 5.0
rect via1 [expr {$x - 0.3}] 0.2 [expr {$x + 0.3}] 0.8

# Ports, in the subcircuit's order
pin ramp metal3 0 8.8 0.4 9.4 1
pin vstart metal2 [expr {$switch_x + 1.85}] 0 [expr {$switch_x + 2.35}] 0.4 2
pin rst_ramp metal2 [expr {$switch_x - 0.15}] 0 [expr {$switch_x + 0.15}] 0.4 3
pin vssa metal1 0 0 1.0 1.0 4

select top cell
puts "ramp_cap bounds [box values]"
writeall force ramp_cap {*}[cellname list children ramp_cap]
gds write ../gds/ramp_cap.gds
quit -noprompt
