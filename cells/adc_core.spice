* Sialia-Ramp analog core, hand-written

* Ramp current source
* vg is tied to iref, the drain of M2r, which makes the reference side a low-voltage
* cascode mirror: MA and M1 share a gate, and the matched cascodes give them one drain voltage.
* The rout and mirror benches use this subcircuit, so they see the core's own wiring.
.subckt ramp_current_source vdda vssa iref ramp vbp_comp
xmirror vdda iref d_ref d_ramp mirror_array
xsource d_ref d_ramp vb2 iref ramp ramp_source
xbias vdda vssa iref vb2 vbp_comp bias_gen
.ends ramp_current_source

.subckt adc_core vdda vssa iref vin vstart rst_ramp comp
xcurrent vdda vssa iref ramp vbp_comp ramp_current_source
xcap ramp vstart rst_ramp vssa ramp_cap
xcomp vdda vssa vbp_comp ramp vin comp comparator
.ends adc_core
