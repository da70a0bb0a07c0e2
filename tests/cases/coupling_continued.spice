* a capacitor whose value sits on a continuation line
.subckt ramp_core vdda vssa iref ramp vstart rst_ramp vbp_comp
C0 rst_ramp ramp
+ 0.3f
.ends
