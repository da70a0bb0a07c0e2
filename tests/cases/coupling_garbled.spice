* a coupling whose value cannot be read
.subckt ramp_core vdda vssa iref ramp vstart rst_ramp vbp_comp
C0 rst_ramp ramp 0.12q
.ends
