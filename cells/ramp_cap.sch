v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp capacitor: 16 equal cap_cmim units of 32.6 x 32.6 um, 1.6 pF each, 25.6 pF in all
(28.2 pF at wcs, 23 pF at bcs). Top plates (Metal5 side, PLUS) on ramp.} 0 -260 0 0 0.25 0.25 {}
T {Reset switch MS is sized for the reset step, not for settling. 1/0.13 gives about 1.2 kOhm at
ss_cold with the ramp near 0.1 V, so 100 nA x (Ron + 1 kOhm) stays near 0.2 mV, and its 2 fF of
gate charge moves the ramp by well under 0.1 LSB at release.} 0 -200 0 0 0.25 0.25 {}
T {Wire load estimate: 1 fF from each signal net to the substrate.} 0 -120 0 0 0.25 0.25 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=ramp}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=vstart}
C {iopin.sym} -200 0 0 0 {name=p3 lab=rst_ramp}
C {iopin.sym} -200 30 0 0 {name=p4 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CR model=cap_cmim w=32.6e-6 l=32.6e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=ramp}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=vssa}
T {16 units, drawn as a 4 x 4 array} 120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l3 lab=rst_ramp}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=ramp}
C {lab_pin.sym} 420 0 0 0 {name=l5 lab=vssa}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vstart}
T {reset switch} 430 10 0 0 0.2 0.2 {}
C {capa.sym} 100 200 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 100 170 0 0 {name=l7 lab=vstart}
C {lab_pin.sym} 100 230 0 0 {name=l8 lab=0}
C {capa.sym} 250 200 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 250 170 0 0 {name=l9 lab=rst_ramp}
C {lab_pin.sym} 250 230 0 0 {name=l10 lab=0}
T {wire loads} 90 260 0 0 0.2 0.2 {}
