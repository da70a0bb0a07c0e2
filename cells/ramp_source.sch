v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp source cascodes. M2r (reference side) and M2 (ramp side) each sit in their own n-well
with the body tied to the source, so Rout = ro1 + ro2 + gm2 ro1 ro2 has no gmb2 term.} 0 -260 0 0 0.25 0.25 {}
T {2/2 gives weak inversion at 100 nA (Vdsat near 0.1 V, gm2 near 2.5 uS) and ro2 near 0.1 GOhm.
At ss_cold with the ramp at 0.55 V, M2 keeps about 0.18 V above its Vdsat.} 0 -200 0 0 0.25 0.25 {}
T {Wire load estimate: 1 fF from each signal net to the substrate.} 0 -140 0 0 0.25 0.25 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=d_ref}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=d_ramp}
C {iopin.sym} -200 0 0 0 {name=p3 lab=vb2}
C {iopin.sym} -200 30 0 0 {name=p4 lab=iref}
C {iopin.sym} -200 60 0 0 {name=p5 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2r l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=vb2}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=d_ref}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=d_ref}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=iref}
T {reference cascode, equal to M2} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vb2}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=d_ramp}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=d_ramp}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=ramp}
T {ramp cascode} 390 50 0 0 0.2 0.2 {}
C {capa.sym} 100 200 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 100 170 0 0 {name=l9 lab=vb2}
C {lab_pin.sym} 100 230 0 0 {name=l10 lab=0}
C {capa.sym} 250 200 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 250 170 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 250 230 0 0 {name=l12 lab=0}
C {capa.sym} 400 200 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 400 170 0 0 {name=l13 lab=ramp}
C {lab_pin.sym} 400 230 0 0 {name=l14 lab=0}
T {wire loads} 90 260 0 0 0.2 0.2 {}
