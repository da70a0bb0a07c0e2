v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 0 -60 0 -40 {}
L 4 -90 0 -70 0 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
B 5 -92.5 -2.5 -87.5 2.5 {name=vg dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=d_ref dir=out}
B 5 87.5 17.5 92.5 22.5 {name=d_ramp dir=out}
T {vdda} 4 -37.5 0 0 0.15 0.15 {}
T {vg} -66 -6 0 0 0.15 0.15 {}
T {d_ref} 66 -26 0 1 0.15 0.15 {}
T {d_ramp} 66 14 0 1 0.15 0.15 {}
T {@symname} -40 50 0 0 0.2 0.2 {}
T {@name} 75 -60 0 0 0.2 0.2 {}
