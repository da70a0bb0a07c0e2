Sialia-Ramp ramp source output resistance over the ramp, switch guarded
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

xcore vdda vssa iref ramp guard rst_ramp vbp_comp ramp_core

* Ramp node forced, switch guarded
* vstart is driven with the ramp's own DC and AC, so the open reset switch carries no current and
* the admittance seen at the ramp is the source's alone (with the capacitor, which is imaginary).
vramp ramp 0 dc 0.1 ac 1
vguard guard 0 dc 0.1 ac 1
vresetoff rst_ramp 0 0

* gmin far below the 67 pS of a 15 GOhm node
.options gmin=1e-18 reltol=1e-7 abstol=1e-16

.control
set num_threads=1
let points = 46
let vramp_values = vector(points) * 0.01 + 0.1
let rout_gohm = vector(points)
let index = 0
while index < points
  let vnow = vramp_values[index]
  alter vramp dc = $&vnow
  alter vguard dc = $&vnow
  ac lin 1 1 1
  let rout_gohm[index] = -1e-9 / real(i(vramp))
  destroy all
  let index = index + 1
end
let rout_min_gohm = vecmin(rout_gohm)
print vramp_values rout_gohm
echo rout_min_gohm = $&rout_min_gohm
.endc
.end
