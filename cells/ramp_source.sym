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
L 4 -30 -60 -30 -40 {}
L 4 30 -60 30 -40 {}
L 4 -90 0 -70 0 {}
L 4 -30 40 -30 60 {}
L 4 30 40 30 60 {}
B 5 -32.5 -62.5 -27.5 -57.5 {name=d_ref dir=in}
B 5 27.5 -62.5 32.5 -57.5 {name=d_ramp dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=vb2 dir=in}
B 5 -32.5 57.5 -27.5 62.5 {name=iref dir=out}
B 5 27.5 57.5 32.5 62.5 {name=ramp dir=out}
T {d_ref} -26 -37.5 0 0 0.15 0.15 {}
T {d_ramp} 34 -37.5 0 0 0.15 0.15 {}
T {vb2} -66 -6 0 0 0.15 0.15 {}
T {iref} -26 26 0 0 0.15 0.15 {}
T {ramp} 34 26 0 0 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} 75 -60 0 0 0.2 0.2 {}
