Sialia-Ramp ramp current and output resistance at mid-scale, for the model
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

xcore vdda vssa iref ramp guard rst_ramp vbp_comp ramp_core

* Ramp forced at 0.3 V, switch guarded
vramp ramp 0 dc 0.3 ac 1
vguard guard 0 dc 0.3 ac 1
vresetoff rst_ramp 0 0

.options gmin=1e-18 reltol=1e-7 abstol=1e-16

.control
set num_threads=1
op
let current_a = i(vramp)
echo current_a = $&current_a
ac lin 1 1 1
let rout_ohm = -1 / real(i(vramp))
echo rout_ohm = $&rout_ohm
.endc
.end
