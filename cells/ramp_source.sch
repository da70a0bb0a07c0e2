v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ramp source cascodes. M2r (reference side) and M2 (ramp side) each sit in their own n-well
with the body tied to the source, so Rout = ro1 + ro2 + gm2 ro1 ro2 has no gmb2 term.} 0 -300 0 0 0.25 0.25 {}
T {2/2 gives weak inversion at 100 nA (Vdsat near 0.1 V, gm2 near 2.5 uS) and ro2 near 0.1 GOhm.
At ss_cold with the ramp at 0.55 V, M2 keeps about 0.18 V above its Vdsat.} 0 -240 0 0 0.25 0.25 {}
C {ipin.sym} 80 -100 1 0 {name=p1 lab=d_ref}
C {ipin.sym} 420 -100 1 0 {name=p2 lab=d_ramp}
C {ipin.sym} 250 80 3 0 {name=p3 lab=vb2}
C {opin.sym} 80 100 1 0 {name=p4 lab=iref}
C {opin.sym} 420 100 1 0 {name=p5 lab=ramp}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 1 {name=M2r l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 80 -30 80 -100 {lab=d_ref}
N 80 0 60 0 {lab=d_ref}
N 60 0 60 -30 {lab=d_ref}
N 60 -30 80 -30 {lab=d_ref}
N 80 30 80 100 {lab=iref}
T {reference cascode, equal to M2} 90 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -30 420 -100 {lab=d_ramp}
N 420 0 440 0 {lab=d_ramp}
N 440 0 440 -30 {lab=d_ramp}
N 440 -30 420 -30 {lab=d_ramp}
N 420 30 420 100 {lab=ramp}
T {ramp cascode} 430 50 0 0 0.2 0.2 {}
N 120 0 250 0 {lab=vb2}
N 250 0 380 0 {lab=vb2}
N 250 0 250 80 {lab=vb2}
