* Sialia-Ramp ramp core, hand-written: the drawn cell of the four core leaves

* vg is tied to iref, the drain of M2r, which makes the reference side a low-voltage
* cascode mirror: MA and M1 share a gate, and the matched cascodes give them one drain voltage.
.subckt ramp_core vdda vssa iref ramp vstart rst_ramp vbp_comp
xmirror vdda iref d_ref d_ramp mirror_array
xsource d_ref d_ramp vb2 iref ramp ramp_source
xbias vdda vssa iref vb2 vbp_comp bias_gen
xcap ramp vstart rst_ramp vssa ramp_cap
.ends ramp_core
