* Sialia-Ramp analog core, hand-written

* vg is tied to iref, the drain of M2r, which makes the reference side a low-voltage
* cascode mirror: MA and M1 share a gate, and the matched cascodes give them one drain voltage.
.subckt adc_core vdda vssa iref vin vstart rst_ramp comp
xmirror vdda iref d_ref d_ramp mirror_array
xsource d_ref d_ramp vb2 iref ramp ramp_source
xbias vdda vssa iref vb2 vbp_comp bias_gen
xcap ramp vstart rst_ramp vssa ramp_cap
xcomp vdda vssa vbp_comp ramp vin comp comparator
.ends adc_core
