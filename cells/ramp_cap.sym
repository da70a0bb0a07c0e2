v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=ramp dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vstart dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=rst_ramp dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=vssa dir=inout}
T {ramp} 4 -56 0 0 0.2 0.2 {}
T {vstart} -76 -26 0 0 0.2 0.2 {}
T {rst_ramp} -76 14 0 0 0.2 0.2 {}
T {vssa} 4 44 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 84 -76 0 0 0.2 0.2 {}
