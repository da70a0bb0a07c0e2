* a netlist without rst_ramp
.subckt ramp_core vdda vssa iref ramp vstart vbp_comp
C0 iref ramp 0.12f
.ends
