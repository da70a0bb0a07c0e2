Sialia-Ramp ramp current against the reference under mismatch
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

* Ramp current source, leaves as in ramp_core
* The specification holds this row on the schematic, so the leaves are placed here and not the
* drawn ramp_core, whose extraction stands in for it in the other benches.
xmirror vdda iref d_ref d_ramp mirror_array
xsource d_ref d_ramp vb2 iref ramp ramp_source
xbias vdda vssa iref vb2 vbp_comp bias_gen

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
