v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror array, one row: dummy, MA, M1, M1, MA, dummy (common centroid ABBA)} 0 -260 0 0 0.35 0.35 {}
T {MA and M1 are 1.5/10 each, as two 0.75/10 units. The long L gives 15 um2 a device for matching
and a Vdsat near 0.15 V, which leaves room for the cascode at 1.08 V.} 0 -220 0 0 0.25 0.25 {}
T {Dummies are off (gate at vdda) and keep the edge units' surroundings equal.} 0 -160 0 0 0.25 0.25 {}
T {Wire load estimate: 1 fF from each signal net to the substrate.} 0 -130 0 0 0.25 0.25 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=vg}
C {iopin.sym} -200 0 0 0 {name=p3 lab=d_ref}
C {iopin.sym} -200 30 0 0 {name=p4 lab=d_ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MD1 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 120 0 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 120 30 0 0 {name=l4 lab=vdda}
T {dummy, off} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MA1 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=vg}
C {lab_pin.sym} 320 -30 0 0 {name=l6 lab=vdda}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 320 30 0 0 {name=l8 lab=d_ref}
T {MA unit 1 of 2} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M1A l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 520 -30 0 0 {name=l10 lab=vdda}
C {lab_pin.sym} 520 0 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 520 30 0 0 {name=l12 lab=d_ramp}
T {M1 unit 1 of 2} 490 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M1B l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=vg}
C {lab_pin.sym} 720 -30 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 720 30 0 0 {name=l16 lab=d_ramp}
T {M1 unit 2 of 2} 690 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MA2 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l17 lab=vg}
C {lab_pin.sym} 920 -30 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 920 0 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 920 30 0 0 {name=l20 lab=d_ref}
T {MA unit 2 of 2} 890 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MD2 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 1120 0 0 0 {name=l23 lab=vdda}
C {lab_pin.sym} 1120 30 0 0 {name=l24 lab=vdda}
T {dummy, off} 1090 50 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 300 170 0 0 {name=l25 lab=vg}
C {lab_pin.sym} 300 230 0 0 {name=l26 lab=0}
C {capa.sym} 500 200 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 500 170 0 0 {name=l27 lab=d_ref}
C {lab_pin.sym} 500 230 0 0 {name=l28 lab=0}
C {capa.sym} 700 200 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 700 170 0 0 {name=l29 lab=d_ramp}
C {lab_pin.sym} 700 230 0 0 {name=l30 lab=0}
T {wire loads} 290 260 0 0 0.2 0.2 {}
