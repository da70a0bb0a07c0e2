v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror array, one row: dummy, MA, M1, M1, MA, dummy (common centroid ABBA)} 0 -300 0 0 0.35 0.35 {}
T {MA and M1 are 1.5/10 each, as two 0.75/10 units. The long L gives 15 um2 a device for matching
and a Vdsat near 0.15 V, which leaves room for the cascode at 1.08 V.} 0 -260 0 0 0.25 0.25 {}
T {The dummies are off (gate, source and drain on vdda) and give the end units the same surroundings.} 0 -200 0 0 0.25 0.25 {}
C {iopin.sym} 40 -90 0 1 {name=p1 lab=vdda}
C {ipin.sym} 200 -50 0 0 {name=p2 lab=vg}
C {opin.sym} 820 140 0 0 {name=p3 lab=d_ref}
C {opin.sym} 520 190 1 0 {name=p4 lab=d_ramp}
N 40 -90 80 -90 {lab=vdda}
N 80 -90 120 -90 {lab=vdda}
N 120 -90 280 -90 {lab=vdda}
N 280 -90 440 -90 {lab=vdda}
N 440 -90 600 -90 {lab=vdda}
N 600 -90 760 -90 {lab=vdda}
N 760 -90 880 -90 {lab=vdda}
N 880 -90 920 -90 {lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MD1 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 0 80 -90 {lab=vdda}
N 120 -30 120 -90 {lab=vdda}
N 120 0 140 0 {lab=vdda}
N 120 30 140 30 {lab=vdda}
N 140 30 140 0 {lab=vdda}
N 140 0 140 -30 {lab=vdda}
N 140 -30 120 -30 {lab=vdda}
T {dummy, off} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MA1 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -30 280 -90 {lab=vdda}
N 280 0 300 0 {lab=vdda}
N 300 0 300 -30 {lab=vdda}
N 300 -30 280 -30 {lab=vdda}
N 280 30 280 140 {lab=d_ref}
T {MA unit 1 of 2} 290 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M1A l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 440 -30 440 -90 {lab=vdda}
N 440 0 460 0 {lab=vdda}
N 460 0 460 -30 {lab=vdda}
N 460 -30 440 -30 {lab=vdda}
N 440 30 440 100 {lab=d_ramp}
T {M1 unit 1 of 2} 450 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M1B l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 600 -30 600 -90 {lab=vdda}
N 600 0 620 0 {lab=vdda}
N 620 0 620 -30 {lab=vdda}
N 620 -30 600 -30 {lab=vdda}
N 600 30 600 100 {lab=d_ramp}
T {M1 unit 2 of 2} 610 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=MA2 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 760 -30 760 -90 {lab=vdda}
N 760 0 780 0 {lab=vdda}
N 780 0 780 -30 {lab=vdda}
N 780 -30 760 -30 {lab=vdda}
N 760 30 760 140 {lab=d_ref}
T {MA unit 2 of 2} 770 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MD2 l=10u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 0 880 -90 {lab=vdda}
N 920 -30 920 -90 {lab=vdda}
N 920 0 940 0 {lab=vdda}
N 920 30 940 30 {lab=vdda}
N 940 30 940 0 {lab=vdda}
N 940 0 940 -30 {lab=vdda}
N 940 -30 920 -30 {lab=vdda}
T {dummy, off} 910 50 0 0 0.2 0.2 {}
N 200 -50 240 -50 {lab=vg}
N 240 -50 400 -50 {lab=vg}
N 400 -50 560 -50 {lab=vg}
N 560 -50 720 -50 {lab=vg}
N 240 0 240 -50 {lab=vg}
N 400 0 400 -50 {lab=vg}
N 560 0 560 -50 {lab=vg}
N 720 0 720 -50 {lab=vg}
N 280 140 760 140 {lab=d_ref}
N 760 140 820 140 {lab=d_ref}
N 440 100 520 100 {lab=d_ramp}
N 520 100 600 100 {lab=d_ramp}
N 520 100 520 190 {lab=d_ramp}
