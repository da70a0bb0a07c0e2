v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage open-loop comparator. The PMOS pair M1 and M2 works into the mirror M3 and M4, M5 is the
second stage with the current source M6 as its load, and M7 and M8 invert o2 onto out. out rises when
inp rises above inn. The tail and M6 are units of the 1/2 bias diode on vbp_comp.} 0 -400 0 0 0.25 0.25 {}
T {On a ramp of 3.9 mV/us the stages follow it almost statically (first-stage gain near 26), so the delay
is the o1 lag plus the systematic offset. M5 copies M3 and carries half the tail, so at the balance
level of o1 it sinks exactly the load current at every corner.} 0 -320 0 0 0.25 0.25 {}
T {Wire load estimate: 1 fF from each signal net to the substrate.} 0 -240 0 0 0.25 0.25 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -30 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 0 0 0 {name=p3 lab=vbp_comp}
C {iopin.sym} -200 30 0 0 {name=p4 lab=inp}
C {iopin.sym} -200 60 0 0 {name=p5 lab=inn}
C {iopin.sym} -200 90 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MT l=2u w=1u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l1 lab=vbp_comp}
C {lab_pin.sym} 620 -230 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 620 -200 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 620 -170 0 0 {name=l4 lab=tail}
T {tail, 10 units of the bias diode, 1.26 uA at tt (the unit carries 123 nA)} 590 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 50 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 50 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 220 20 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 220 50 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 80 0 0 {name=l8 lab=x1}
T {4/1 in weak inversion (Vsg 0.43 V at ss_cold), so the tail keeps 36 mV
above its Vdsat with both inputs at 0.5 V. Two fingers halve the drain
junction on o1. Body on the common source, own n-well.} 190 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 50 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 620 20 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 620 50 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 80 0 0 {name=l12 lab=o1}
T {equal to M1} 590 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 220 270 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 220 300 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 220 330 0 0 {name=l16 lab=vssa}
T {0.5/1 mirror diode. Its low Vgs (0.32 V at tt) keeps the pair
saturated with the inputs at 0.1 V, and its narrow drain keeps o1 small.} 190 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M4 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 620 270 0 0 {name=l18 lab=o1}
C {lab_pin.sym} 620 300 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 620 330 0 0 {name=l20 lab=vssa}
T {equal to M3} 590 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M5 l=1.1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l21 lab=o1}
C {lab_pin.sym} 1020 270 0 0 {name=l22 lab=o2}
C {lab_pin.sym} 1020 300 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 1020 330 0 0 {name=l24 lab=vssa}
T {M3's width, so it tracks M3 over process and temperature. The
extra 0.1 um of length makes up for its higher drain voltage at the
trip, and 0.55 um2 of gate keeps o1 near 7 fF in all.} 990 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 50 0 0 {name=M6 l=2u w=1u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 50 0 0 {name=l25 lab=vbp_comp}
C {lab_pin.sym} 1020 20 0 0 {name=l26 lab=vdda}
C {lab_pin.sym} 1020 50 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 1020 80 0 0 {name=l28 lab=o2}
T {second-stage load, 5 units, half the tail} 990 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=M7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 50 0 0 {name=l29 lab=o2}
C {lab_pin.sym} 1420 20 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} 1420 50 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 1420 80 0 0 {name=l32 lab=out}
T {weak 0.15/2 pull-up. It holds the crowbar on the slow o2 edge
to 0.8 uA peak at tt and still lifts 5 fF in about 30 ns.} 1390 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l33 lab=o2}
C {lab_pin.sym} 1420 270 0 0 {name=l34 lab=out}
C {lab_pin.sym} 1420 300 0 0 {name=l35 lab=vssa}
C {lab_pin.sym} 1420 330 0 0 {name=l36 lab=vssa}
T {strong 0.5/0.13 pull-down. With M7 it puts the inverter threshold at
0.37 to 0.42 V over the corners, far below vdd/2, so at the trip M5's
drain sits near M3's (0.32 V at tt) and the two stay matched.} 1390 350 0 0 0.2 0.2 {}
C {capa.sym} 200 550 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 200 520 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 200 580 0 0 {name=l38 lab=0}
C {capa.sym} 350 550 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 350 520 0 0 {name=l39 lab=x1}
C {lab_pin.sym} 350 580 0 0 {name=l40 lab=0}
C {capa.sym} 500 550 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 500 520 0 0 {name=l41 lab=o1}
C {lab_pin.sym} 500 580 0 0 {name=l42 lab=0}
C {capa.sym} 650 550 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 650 520 0 0 {name=l43 lab=o2}
C {lab_pin.sym} 650 580 0 0 {name=l44 lab=0}
C {capa.sym} 800 550 0 0 {name=CW5 m=1 value=1f}
C {lab_pin.sym} 800 520 0 0 {name=l45 lab=out}
C {lab_pin.sym} 800 580 0 0 {name=l46 lab=0}
T {wire loads} 190 610 0 0 0.2 0.2 {}
