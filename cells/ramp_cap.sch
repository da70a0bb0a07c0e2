v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp capacitor: 20 equal cap_cmim units of 29.16 x 29.16 um, 1.28 pF each, 25.60 pF in all by the kit's model at tt
(28.2 pF at wcs, 23 pF at bcs). Top plates (TopMetal1 side, PLUS) on ramp, bottom plates on vssa.} 0 -300 0 0 0.25 0.25 {}
T {The units are drawn as 4 columns by 5 rows. The kit's cap_cmim generator stops at 30 um a side,
so 16 units of 32.6 um cannot be drawn. m must equal the number of drawn units, since only m
multiplies in LVS.} 0 -250 0 0 0.25 0.25 {}
T {Reset switch MS is sized for the reset step, not for settling. 1/0.13 gives about 1.2 kOhm at
ss_cold with the ramp near 0.1 V, so 100 nA x (Ron + 1 kOhm) stays near 0.2 mV, and its 2 fF of
gate charge moves the ramp by well under 0.1 LSB at release. It stays short, because a longer
switch costs charge injection that grows as L squared at a fixed Ron.} 0 -190 0 0 0.25 0.25 {}
C {iopin.sym} 40 -80 0 1 {name=p1 lab=ramp}
C {iopin.sym} 40 80 0 1 {name=p2 lab=vstart}
C {ipin.sym} 40 0 0 0 {name=p3 lab=rst_ramp}
C {iopin.sym} 40 140 0 1 {name=p4 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 0 0 1 {name=l1 lab=vssa}
T {reset switch} 190 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CR model=cap_cmim w=29.16e-6 l=29.16e-6 m=20 spiceprefix=X}
T {20 units, 4 x 5} 340 10 0 0 0.2 0.2 {}
N 40 -80 320 -80 {lab=ramp}
N 170 -80 170 -30 {lab=ramp}
N 320 -80 320 -30 {lab=ramp}
N 40 0 130 0 {lab=rst_ramp}
N 170 30 170 80 {lab=vstart}
N 40 80 170 80 {lab=vstart}
N 320 30 320 140 {lab=vssa}
N 40 140 320 140 {lab=vssa}
