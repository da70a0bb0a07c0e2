v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascode bias. MC copies the reference into the NMOS diode MN1. MN2 pulls the same
100 nA through the long diode MB1 and MB2, whose gate is vb2. MN3 feeds the comparator's diode MBC.} 0 -420 0 0 0.25 0.25 {}
T {MB1 and MB2 in series are one 0.6/20 PMOS, far weaker than M2 (2/2), so its Vsg exceeds M2's
by about the Vsd that M1 needs (Vdsat1 plus 0.11 to 0.15 V over the corners). Being a PMOS of the
same kind at the same current, it tracks M2's threshold and mobility over process, supply and
temperature. The kit's models stop at L = 10 um, so the long device is two in series.} 0 -360 0 0 0.25 0.25 {}
T {MB1's body is on vdda, not on its source, since every PMOS here shares one n-well.} 0 -270 0 0 0.25 0.25 {}
C {iopin.sym} -120 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} -120 -170 0 0 {name=p2 lab=vssa}
C {ipin.sym} 20 -100 0 0 {name=p3 lab=vg}
C {opin.sym} 540 0 0 0 {name=p4 lab=vb2}
C {opin.sym} 820 0 0 0 {name=p5 lab=vbp_comp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MC l=10u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 120 -100 0 1 {name=l2 lab=vdda}
T {copy of MA, 100 nA} 140 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 150 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 150 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 120 180 0 1 {name=l4 lab=vssa}
T {NMOS diode, long L for matching} 140 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MB2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 420 -160 0 1 {name=l6 lab=vdda}
T {long diode, upper half} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MB1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l7 lab=vdda}
T {long diode, lower half} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l8 lab=vssa}
C {lab_pin.sym} 420 180 0 1 {name=l9 lab=vssa}
T {equal to MN1, 100 nA into vb2} 440 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MBC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 720 -100 0 1 {name=l11 lab=vdda}
T {comparator bias diode, the unit of its tail} 740 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 150 0 1 {name=l12 lab=vssa}
C {lab_pin.sym} 720 180 0 1 {name=l13 lab=vssa}
T {equal to MN1, 100 nA into vbp_comp} 740 160 0 0 0.2 0.2 {}
C {lab_wire.sym} 250 220 0 0 {name=l14 lab=nbias}
C {lab_wire.sym} 420 -110 0 0 {name=l15 lab=nstack}
N 20 -100 80 -100 {lab=vg}
N 120 -70 120 120 {lab=nbias}
N 60 90 120 90 {lab=nbias}
N 60 90 60 220 {lab=nbias}
N 60 220 680 220 {lab=nbias}
N 80 150 80 220 {lab=nbias}
N 380 150 380 220 {lab=nbias}
N 680 150 680 220 {lab=nbias}
N 420 -130 420 -90 {lab=nstack}
N 360 -160 380 -160 {lab=vb2}
N 360 -60 380 -60 {lab=vb2}
N 360 -160 360 0 {lab=vb2}
N 360 0 420 0 {lab=vb2}
N 420 -30 420 120 {lab=vb2}
N 420 0 540 0 {lab=vb2}
N 660 -100 680 -100 {lab=vbp_comp}
N 660 -100 660 -40 {lab=vbp_comp}
N 660 -40 720 -40 {lab=vbp_comp}
N 720 -70 720 120 {lab=vbp_comp}
N 720 0 820 0 {lab=vbp_comp}
