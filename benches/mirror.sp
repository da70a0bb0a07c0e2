Sialia-Ramp ramp current against the reference under mismatch
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

* core's current source, without capacitor and comparator
.include $ROOT/cells/adc_core.spice
xcurrent vdda vssa iref ramp vbp_comp ramp_current_source

* ramp held at mid-range
vramp ramp 0 0.3

.options gmin=1e-18 reltol=1e-7 abstol=1e-16

.control
set num_threads=1
op
let ramp_current = i(vramp)
let current_error_pct = 100 * (ramp_current / 100e-9 - 1)
echo current_error_pct = $&current_error_pct
.endc
.end
