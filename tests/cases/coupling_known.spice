* four couplings from rst_ramp, in both node orders and two number forms, and two that do not count
.subckt ramp_core vdda vssa iref ramp vstart rst_ramp vbp_comp
X0 ramp rst_ramp vstart vssa sg13_lv_nmos w=1u l=0.13u
C0 rst_ramp ramp 0.12f
C1 iref rst_ramp 5e-17
C2 d_ref rst_ramp 0.1fF
C3 rst_ramp d_ramp 0.02f
C4 rst_ramp vssa 3.1f
C5 ramp iref 0.4f
.ends
