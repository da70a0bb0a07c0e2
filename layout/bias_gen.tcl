# bias_gen: PMOS row in one n-well under vdda, NMOS row over vssa, buses on Metal3 between

source layout/common.tcl

proc via1 {x y} { rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc via2 {x y} { rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# Metal2 drop at x from y1 to y2, landing on a Metal3 bus at y2
proc drop {x y1 y2} {
    rect metal2 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via2 $x $y2
}

start_cell bias_gen

# The generators' own vias are left out, because their Metal2 pads fail M2.d.
set gate_below {topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
set gate_above {topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

set width 49.0
set nmos_y 3.0
set pmos_y 11.0

# PMOS row
# Gates run vertically, as in ramp_source, so the long diode (MB2, MB1) has M2's
# orientation. It sits beside the replica MC, with MBC at the end.
device mc pmos 1.5 10 8.0 $pmos_y {*}$gate_below
device mb2 pmos 0.6 10 22.0 $pmos_y {*}$gate_below
device mb1 pmos 0.6 10 35.0 $pmos_y {*}$gate_below
device mbc pmos 1 2 45.0 $pmos_y {*}$gate_below

# NMOS row
device mn1 nmos 1 4 8.0 $nmos_y {*}$gate_above
device mn2 nmos 1 4 30.0 $nmos_y {*}$gate_above
device mn3 nmos 1 4 45.0 $nmos_y {*}$gate_above

# vdda rail with n-well taps
rect nwell 1.8 9.3 47.6 15.6
rect metal1 0 14.0 $width 15.0
rect ntap 2.2 14.05 47.2 14.95
rect ntapc 2.4 14.3 47.0 14.7

# vssa rail with substrate taps
rect metal1 0 0 $width 1.0
rect ptap 0.3 0.05 [expr {$width - 0.3}] 0.95
rect ptapc 0.5 0.3 [expr {$width - 0.5}] 0.7

# PMOS sources up to vdda
foreach x {2.68 16.68 46.06} {
    rect metal1 $x [expr {$pmos_y + 0.3}] [expr {$x + 0.26}] 14.2
}

# NMOS sources down to vssa
foreach x {10.06 32.06 47.06} {
    rect metal1 $x 0.5 [expr {$x + 0.26}] [expr {$nmos_y - 0.4}]
}

# nstack between MB2 and MB1
rect metal1 27.06 [expr {$pmos_y + 0.0}] 29.94 [expr {$pmos_y + 0.3}]

# Metal3 buses
set nbias_y 5.05
set vbp_comp_y 6.45
set vb2_y 7.75
rect metal3 5.4 [expr {$nbias_y - 0.25}] 45.4 [expr {$nbias_y + 0.25}]
rect metal3 42.4 [expr {$vbp_comp_y - 0.25}] $width [expr {$vbp_comp_y + 0.25}]
rect metal3 21.6 [expr {$vb2_y - 0.25}] $width [expr {$vb2_y + 0.25}]

# nbias: MC drain, MN1 drain and gate, MN2 and MN3 gates
set gate_mn [expr {$nmos_y + 0.625}]
via1 13.19 [expr {$pmos_y + 0.1}]
drop 13.19 [expr {$pmos_y + 0.1}] $nbias_y
via1 5.81 [expr {$nmos_y - 0.1}]
drop 5.81 [expr {$nmos_y - 0.1}] $nbias_y
foreach x {8.0 30.0 45.0} {
    via1 $x $gate_mn
    drop $x $gate_mn $nbias_y
}

# vb2: MB2 and MB1 gates, MB1 drain, MN2 drain
set gate_mb [expr {$pmos_y - 0.425}]
foreach x {22.0 35.0} {
    via1 $x $gate_mb
    drop $x $gate_mb $vb2_y
}
via1 40.19 [expr {$pmos_y + 0.095}]
drop 40.19 [expr {$pmos_y + 0.095}] $vb2_y
via1 27.81 [expr {$nmos_y - 0.1}]
drop 27.81 [expr {$nmos_y - 0.1}] $vb2_y

# vbp_comp: MBC gate and drain, MN3 drain
set gate_mbc [expr {$pmos_y - 0.625}]
via1 45.0 $gate_mbc
drop 45.0 $gate_mbc $vbp_comp_y
via1 43.81 [expr {$pmos_y + 0.1}]
drop 43.81 [expr {$pmos_y + 0.1}] $vbp_comp_y
via1 42.81 [expr {$nmos_y - 0.1}]
drop 42.81 [expr {$nmos_y - 0.1}] $vbp_comp_y

# vg from the left edge to MC's gate
set gate_mc [expr {$pmos_y - 0.875}]
via1 3.5 $gate_mc
rect metal2 0 [expr {$gate_mc - 0.2}] 3.7 [expr {$gate_mc + 0.2}]

# Ports, in the subcircuit's order
pin vdda metal1 0 14.0 1.0 15.0 1
pin vssa metal1 0 0 1.0 1.0 2
pin vg metal2 0 [expr {$gate_mc - 0.2}] 0.4 [expr {$gate_mc + 0.2}] 3
pin vb2 metal3 [expr {$width - 0.4}] [expr {$vb2_y - 0.25}] $width [expr {$vb2_y + 0.25}] 4
pin vbp_comp metal3 [expr {$width - 0.4}] [expr {$vbp_comp_y - 0.25}] $width [expr {$vbp_comp_y + 0.25}] 5

select top cell
puts "bias_gen bounds [box values]"
writeall force bias_gen {*}[cellname list children bias_gen]
gds write ../gds/bias_gen.gds
quit -noprompt
