v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage open-loop comparator. The PMOS pair M1 and M2 works into the mirror M3 and M4, M5 is the
second stage with the current source M6 as its load, and M7 and M8 invert o2 onto out. out rises when
inp rises above inn. The tail and M6 are units of the 1/2 bias diode on vbp_comp.} 200 -620 0 0 0.25 0.25 {}
T {The pair and the mirror are sized for an input offset sigma near 0.8 mV at tt (2.4 mV at 3 sigma).
The mirror's share is set by its gm against the pair's, so its area is large while its W/L stays at 0.5
for headroom. On a 3.9 mV/us ramp the delay is set by o1 and o2 charging, and the drawn cell's 4.9 fF
of wire on o1 adds about 20 ns to the schematic's delay.} 200 -540 0 0 0.25 0.25 {}
N 360 -400 420 -400 {lab=vdda}
N 420 -400 720 -400 {lab=vdda}
N 720 -400 920 -400 {lab=vdda}
N 420 -400 420 -370 {lab=vdda}
N 420 -370 420 -340 {lab=vdda}
N 720 -400 720 -370 {lab=vdda}
N 720 -370 720 -340 {lab=vdda}
N 920 -400 920 -230 {lab=vdda}
N 920 -230 920 -200 {lab=vdda}
N 460 -340 570 -340 {lab=vbp_comp}
N 570 -340 680 -340 {lab=vbp_comp}
N 570 -340 570 -290 {lab=vbp_comp}
N 420 -310 420 -250 {lab=tail}
N 320 -250 420 -250 {lab=tail}
N 420 -250 520 -250 {lab=tail}
N 320 -250 320 -230 {lab=tail}
N 520 -250 520 -230 {lab=tail}
N 320 -230 320 -200 {lab=tail}
N 520 -230 520 -200 {lab=tail}
N 200 -200 280 -200 {lab=inp}
N 560 -200 620 -200 {lab=inn}
N 320 -170 320 -140 {lab=x1}
N 320 -140 320 -110 {lab=x1}
N 250 -140 320 -140 {lab=x1}
N 320 -140 460 -140 {lab=x1}
N 250 -140 250 -80 {lab=x1}
N 250 -80 250 0 {lab=x1}
N 250 0 250 80 {lab=x1}
N 250 80 250 160 {lab=x1}
N 250 -80 280 -80 {lab=x1}
N 250 0 280 0 {lab=x1}
N 250 80 280 80 {lab=x1}
N 250 160 280 160 {lab=x1}
N 460 -140 460 -80 {lab=x1}
N 460 -80 460 0 {lab=x1}
N 460 0 460 80 {lab=x1}
N 460 80 460 160 {lab=x1}
N 460 -80 480 -80 {lab=x1}
N 460 0 480 0 {lab=x1}
N 460 80 480 80 {lab=x1}
N 460 160 480 160 {lab=x1}
N 320 -50 320 -30 {lab=s3a}
N 320 30 320 50 {lab=s3b}
N 320 110 320 130 {lab=s3c}
N 320 190 320 230 {lab=vssa}
N 520 -170 520 -140 {lab=o1}
N 520 -140 520 -110 {lab=o1}
N 520 -50 520 -30 {lab=s4a}
N 520 30 520 50 {lab=s4b}
N 520 110 520 130 {lab=s4c}
N 520 190 520 230 {lab=vssa}
N 320 -80 350 -80 {lab=vssa}
N 320 0 350 0 {lab=vssa}
N 320 80 350 80 {lab=vssa}
N 320 160 350 160 {lab=vssa}
N 350 -80 350 0 {lab=vssa}
N 350 0 350 80 {lab=vssa}
N 350 80 350 160 {lab=vssa}
N 350 160 350 230 {lab=vssa}
N 520 -80 550 -80 {lab=vssa}
N 520 0 550 0 {lab=vssa}
N 520 80 550 80 {lab=vssa}
N 520 160 550 160 {lab=vssa}
N 550 -80 550 0 {lab=vssa}
N 550 0 550 80 {lab=vssa}
N 550 80 550 160 {lab=vssa}
N 550 160 550 230 {lab=vssa}
N 260 230 320 230 {lab=vssa}
N 320 230 350 230 {lab=vssa}
N 350 230 520 230 {lab=vssa}
N 520 230 550 230 {lab=vssa}
N 550 230 720 230 {lab=vssa}
N 720 230 920 230 {lab=vssa}
N 520 -140 640 -140 {lab=o1}
N 640 -140 640 -80 {lab=o1}
N 640 -80 680 -80 {lab=o1}
N 720 -80 720 -50 {lab=vssa}
N 720 -50 720 230 {lab=vssa}
N 720 -310 720 -200 {lab=o2}
N 720 -200 720 -110 {lab=o2}
N 720 -200 860 -200 {lab=o2}
N 860 -200 880 -200 {lab=o2}
N 860 -200 860 -80 {lab=o2}
N 860 -80 880 -80 {lab=o2}
N 920 -80 920 -50 {lab=vssa}
N 920 -50 920 230 {lab=vssa}
N 920 -170 920 -140 {lab=out}
N 920 -140 920 -110 {lab=out}
N 920 -140 1000 -140 {lab=out}
C {lab_wire.sym} 370 -250 0 0 {name=l11 lab=tail}
C {lab_wire.sym} 400 -140 0 0 {name=l12 lab=x1}
C {lab_wire.sym} 600 -140 0 0 {name=l13 lab=o1}
C {lab_wire.sym} 800 -200 0 0 {name=l14 lab=o2}
C {iopin.sym} 360 -400 0 1 {name=p1 lab=vdda}
C {iopin.sym} 260 230 0 1 {name=p2 lab=vssa}
C {ipin.sym} 570 -290 3 0 {name=p3 lab=vbp_comp}
C {ipin.sym} 200 -200 0 0 {name=p4 lab=inp}
C {ipin.sym} 620 -200 0 1 {name=p5 lab=inn}
C {opin.sym} 1000 -140 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -340 0 1 {name=MT l=2u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
T {tail, 12 units of the bias diode, 1.5 uA at tt.
Two units above the first cut, since gm1 sets
the first stage's part of the delay.} 250 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16/2 (32 um2) for matching, 0.55 mV of offset
sigma. No larger, because the pair's gate charge
loads the ramp while the tail changes hands near
the trip. W/L of 8 leaves the tail 60 mV above its
Vdsat with both inputs at 0.5 V at ss_cold. Four
fingers. Body on the common source, own n-well.} 80 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -200 0 1 {name=M2 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {equal to M1} 560 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=M3a l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3b l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=M3c l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 160 0 0 {name=M3d l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror diode, four 5/2.5 in series, one 5/10
of 50 um2. W/L of 0.5 holds Vgs near 0.29 V at tt,
so the pair stays saturated with the inputs at
0.1 V. Built from 2.5 um devices so that M5 can
share their channel length at a small area.} 20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=M4a l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M4b l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 80 0 0 {name=M4c l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=M4d l=2.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {equal to M3a to M3d} 560 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -80 0 0 {name=M5 l=2.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the stack's channel length at about half its
W/L, so where o1 meets x1 it sinks the quarter of
the tail that M6 carries. 0.7 um rather than 0.625
offsets its narrow-width shift and centres the
offset over the corners. 1.75 um2 of gate keeps
o1 near 16 fF.} 740 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -340 0 0 {name=M6 l=2u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {second-stage load, 3 units, a quarter of the tail} 740 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak 0.15/2 pull-up, which holds down the
crowbar current on the slow o2 edge} 960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -80 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong 0.5/0.13 pull-down. With M7 it puts
the inverter threshold near 0.4 V, far below
vdd/2, so at the trip M5's drain sits near
M3's and the two stay matched.} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -340 0 0 {name=CB model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -370 0 0 {name=l15 lab=vbp_comp}
C {lab_pin.sym} 1100 -310 0 0 {name=l16 lab=vdda}
T {bias decoupling, 1.2 pF. The second stage's swing
kicks vbp_comp through M6, which moved the tail
current enough to make the comparator oscillate
with its inputs held 0.2 mV apart.} 1130 -360 0 0 0.2 0.2 {}
