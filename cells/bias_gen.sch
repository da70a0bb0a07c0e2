v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Wide-swing cascode bias. MC copies the reference into the NMOS diode MN1. MN2 pulls the same
100 nA through the long diode MB1 and MB2, whose gate is vb2. MN3 feeds the comparator's diode MBC.} 0 -300 0 0 0.25 0.25 {}
T {MB1 and MB2 in series are one 0.6/20 PMOS, far weaker than M2 (2/2), so its Vsg exceeds M2's
by about the Vsd that M1 needs (Vdsat1 plus 0.11 to 0.15 V over the corners). Being a PMOS of the
same kind at the same current, it tracks M2's threshold and mobility over process, supply and
temperature. The kit's models stop at L = 10 um, so the long device is two in series.} 0 -240 0 0 0.25 0.25 {}
T {Wire load estimate: 1 fF from each signal net to the substrate.} 0 -140 0 0 0.25 0.25 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 0 0 0 {name=p3 lab=vg}
C {iopin.sym} -200 30 0 0 {name=p4 lab=vb2}
C {iopin.sym} -200 60 0 0 {name=p5 lab=vbp_comp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MC l=10u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=vg}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=nbias}
T {copy of MA, 100 nA} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 120 170 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 120 200 0 0 {name=l7 lab=vssa}
C {lab_pin.sym} 120 230 0 0 {name=l8 lab=vssa}
T {NMOS diode, long L for matching} 90 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 420 170 0 0 {name=l10 lab=vb2}
C {lab_pin.sym} 420 200 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 420 230 0 0 {name=l12 lab=vssa}
T {equal to MN1, 100 nA into vb2} 390 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MB2 l=10u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l13 lab=vb2}
C {lab_pin.sym} 420 -130 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 420 -100 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 420 -70 0 0 {name=l16 lab=nstack}
T {long diode, upper half} 430 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 20 0 0 {name=MB1 l=10u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 20 0 0 {name=l17 lab=vb2}
C {lab_pin.sym} 420 -10 0 0 {name=l18 lab=nstack}
C {lab_pin.sym} 420 20 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 420 50 0 0 {name=l20 lab=vb2}
T {long diode, lower half, gate and drain on vb2} 430 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MN3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 200 0 0 {name=l21 lab=nbias}
C {lab_pin.sym} 720 170 0 0 {name=l22 lab=vbp_comp}
C {lab_pin.sym} 720 200 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 720 230 0 0 {name=l24 lab=vssa}
T {equal to MN1, 100 nA into vbp_comp} 690 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MBC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l25 lab=vbp_comp}
C {lab_pin.sym} 720 -30 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 720 30 0 0 {name=l28 lab=vbp_comp}
T {comparator bias diode, the unit of its tail} 730 10 0 0 0.2 0.2 {}
C {capa.sym} 100 400 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 100 370 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 100 430 0 0 {name=l30 lab=0}
C {capa.sym} 250 400 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 250 370 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 250 430 0 0 {name=l32 lab=0}
C {capa.sym} 400 400 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 400 370 0 0 {name=l33 lab=vb2}
C {lab_pin.sym} 400 430 0 0 {name=l34 lab=0}
C {capa.sym} 550 400 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 550 370 0 0 {name=l35 lab=nstack}
C {lab_pin.sym} 550 430 0 0 {name=l36 lab=0}
C {capa.sym} 700 400 0 0 {name=CW5 m=1 value=1f}
C {lab_pin.sym} 700 370 0 0 {name=l37 lab=vbp_comp}
C {lab_pin.sym} 700 430 0 0 {name=l38 lab=0}
T {wire loads} 90 460 0 0 0.2 0.2 {}
