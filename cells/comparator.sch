v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-stage open-loop comparator. The PMOS pair M1 and M2 works into the mirror M3 and M4, and
the bridge MBa to MBd joins the mirror's two nodes x1 and o1. M5 is the second stage with the
current source M6 as its load, and M7 and M8 invert o2 onto out. out rises when inp rises above
inn. The tail and M6 are units of the 1/2 bias diode on vbp_comp.} -300 -800 0 0 0.25 0.25 {}
T {The bridge sets the first stage's output conductance, so the gain from inn to o1 (about 10 at tt)
no longer rests on the pair's gds, which falls twelve times from 0.1 to 0.5 V at ff_hot. Where o1
meets x1 the bridge carries no current, so it adds no offset. With the offset set apart, the delay
on a 3.9 mV/us ramp is about 205 ns at tt on the schematic and moves by less than 6 ns from 0.105
to 0.5 V at every corner. Offset sigma at tt from the kit's mismatch figures is 0.55 mV from the
pair, 0.30 mV from the mirror and 0.11 mV from M5 and M6 against the tail, the last referred
through the first stage.} -300 -700 0 0 0.25 0.25 {}
C {iopin.sym} -300 -560 0 1 {name=p1 lab=vdda}
C {iopin.sym} -300 -530 0 1 {name=p2 lab=vssa}
C {ipin.sym} -300 -480 0 0 {name=p3 lab=vbp_comp}
C {ipin.sym} -300 -450 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -420 0 0 {name=p5 lab=inn}
C {opin.sym} -220 -390 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=2u w=1u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp_comp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {tail, 11 units of the bias diode, 1.37 uA at tt,
one fewer than the mirror-loaded comparator had,
so that the supply current averaged over a
conversion stays below its 1.50 uA. With both
inputs at 0.5 V at ss_cold it sits 100 mV above
its Vdsat.} 30 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M1 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 -250 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -220 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=tail}
T {32/1 in eight fingers. 32 um2 holds the pair's
offset sigma at 0.55 mV. Against 16/2 of the same
area the channel charge that the ramp hands over
at the trip falls four times, and Vsg falls by
about 50 mV, which the tail takes at 0.5 V. At
0.1 V and ff_hot the pair is then 6 mV above its
Vdsat, which the wide mirror leaves it. Body on
the common source, own n-well.} 30 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 0 0 {name=M2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 -250 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 -220 0 1 {name=l11 lab=o1}
C {lab_pin.sym} 420 -250 0 1 {name=l12 lab=tail}
T {equal to M1} 430 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -20 0 0 {name=M3a l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l13 lab=x1}
C {lab_pin.sym} -20 -20 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 20 10 0 1 {name=l15 lab=s3a}
C {lab_pin.sym} 20 -20 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M3b l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l17 lab=s3a}
C {lab_pin.sym} -20 80 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 20 110 0 1 {name=l19 lab=s3b}
C {lab_pin.sym} 20 80 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M3c l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=s3b}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 20 210 0 1 {name=l23 lab=s3c}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3d l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=s3c}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=x1}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vssa}
T {mirror diode, four 10/2.5 in series, 10/10 and
100 um2 a side. W/L
of 1 holds Vgs near 0.19 V at ff_hot, where the
short pair needs it. The area keeps the mirror's
share of the offset sigma at 0.30 mV, since its
gm is more than half the pair's.} 30 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -20 0 0 {name=M4a l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 380 -20 0 0 {name=l30 lab=x1}
C {lab_pin.sym} 420 10 0 1 {name=l31 lab=s4a}
C {lab_pin.sym} 420 -20 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 80 0 0 {name=M4b l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 50 0 1 {name=l33 lab=s4a}
C {lab_pin.sym} 380 80 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 420 110 0 1 {name=l35 lab=s4b}
C {lab_pin.sym} 420 80 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 180 0 0 {name=M4c l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l37 lab=s4b}
C {lab_pin.sym} 380 180 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 420 210 0 1 {name=l39 lab=s4c}
C {lab_pin.sym} 420 180 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=M4d l=2.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l41 lab=s4c}
C {lab_pin.sym} 380 280 0 0 {name=l42 lab=x1}
C {lab_pin.sym} 420 310 0 1 {name=l43 lab=vssa}
C {lab_pin.sym} 420 280 0 1 {name=l44 lab=vssa}
T {equal to M3a to M3d} 430 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MBa l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 780 -20 0 0 {name=l46 lab=vdda}
C {lab_pin.sym} 820 10 0 1 {name=l47 lab=b1}
C {lab_pin.sym} 820 -20 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=MBb l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 50 0 1 {name=l49 lab=b1}
C {lab_pin.sym} 780 80 0 0 {name=l50 lab=vdda}
C {lab_pin.sym} 820 110 0 1 {name=l51 lab=b2}
C {lab_pin.sym} 820 80 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 180 0 0 {name=MBc l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=l53 lab=b2}
C {lab_pin.sym} 780 180 0 0 {name=l54 lab=vdda}
C {lab_pin.sym} 820 210 0 1 {name=l55 lab=b3}
C {lab_pin.sym} 820 180 0 1 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MBd l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l57 lab=b3}
C {lab_pin.sym} 780 280 0 0 {name=l58 lab=vdda}
C {lab_pin.sym} 820 310 0 1 {name=l59 lab=o1}
C {lab_pin.sym} 820 280 0 1 {name=l60 lab=vssa}
T {bridge, four 0.15/10 in series with their gates
on vdda, in triode. It is the load that sets o1's
conductance, several times the pair's gds at 0.1 V
at ff_hot, so the first stage's gain and lag stay
put over the input range. With M5's gate it also
sets o1's band, and so the comparator's share of
the noise estimate. A plain device rather than a
resistor, since it carries no current at the trip.} 830 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=M5 l=7u w=3.96u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l61 lab=o2}
C {lab_pin.sym} 1180 -20 0 0 {name=l62 lab=o1}
C {lab_pin.sym} 1220 10 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 1220 -20 0 1 {name=l64 lab=vssa}
T {two fingers of 1.98/7, W/L of 0.57 against
the mirror's 1, so that where o1 meets x1 it
sinks M6's 3 of the tail's 11 units. W puts
the offset near -0.1 mV at tt and between -0.35
and +0.03 mV over the corners, which keeps the
delay at ff_hot clear of 300 ns. Its 28 um2 of
gate and the bridge put o1's pole where the
comparator's part of the noise estimate stays
under 100 uV at ff_hot, at about 60 ns more
delay than half the area.} 1230 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -250 0 0 {name=M6 l=2u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1180 -250 0 0 {name=l66 lab=vbp_comp}
C {lab_pin.sym} 1220 -220 0 1 {name=l67 lab=o2}
C {lab_pin.sym} 1220 -250 0 1 {name=l68 lab=vdda}
T {second-stage load, 3 units} 1230 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -250 0 0 {name=M7 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -280 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 1580 -250 0 0 {name=l70 lab=o2}
C {lab_pin.sym} 1620 -220 0 1 {name=l71 lab=out}
C {lab_pin.sym} 1620 -250 0 1 {name=l72 lab=vdda}
T {weak 0.15/2 pull-up, which holds down the
crowbar current on the slow o2 edge} 1630 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -20 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -50 0 1 {name=l73 lab=out}
C {lab_pin.sym} 1580 -20 0 0 {name=l74 lab=o2}
C {lab_pin.sym} 1620 10 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 1620 -20 0 1 {name=l76 lab=vssa}
T {strong 0.5/0.13 pull-down. With M7 it puts
the inverter threshold near 0.4 V, far below
vdd/2, so at the trip M5's drain sits near
the mirror's and the two stay matched.} 1630 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -250 0 0 {name=CB model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 0 {name=l77 lab=vbp_comp}
C {lab_pin.sym} 2000 -220 0 0 {name=l78 lab=vdda}
T {bias decoupling, 1.2 pF. The second stage's swing
kicks vbp_comp through M6, which moved the tail
current enough to make the comparator oscillate
with its inputs held 0.2 mV apart.} 2030 -270 0 0 0.2 0.2 {}
