* Sialia-Ramp analog core, hand-written: the drawn ramp core and the comparator

* ramp_core is defined only in its own file, which signoff supplies as a listed cell, so that
* its extraction replaces it wherever it has a layout.
.subckt adc_core vdda vssa iref vin vstart rst_ramp comp
xramp vdda vssa iref ramp vstart rst_ramp vbp_comp ramp_core
xcomp vdda vssa vbp_comp ramp vin comp comparator
.ends adc_core
