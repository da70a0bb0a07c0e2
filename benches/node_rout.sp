Sialia-Ramp whole ramp node resistance, switch open with vstart at its level
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

xcore vdda vssa iref ramp vstart rst_ramp vbp_comp ramp_core
vramp ramp 0 dc 0.1 ac 1
vresetoff rst_ramp 0 0

.options gmin=1e-18 reltol=1e-7 abstol=1e-16

.control
set num_threads=1
let points = 46
let vramp_values = vector(points) * 0.01 + 0.1
let node_rout_gohm = vector(points)
let leakage_pa = vector(points)
let index = 0
while index < points
  let vnow = vramp_values[index]
  alter vramp dc = $&vnow
  op
  * the open switch's current, from the ramp into the start level
  let leakage_pa[index] = 1e12 * i(vstartlevel)
  destroy all
  ac lin 1 1 1
  let node_rout_gohm[index] = -1e-9 / real(i(vramp))
  destroy all
  let index = index + 1
end
let node_rout_min_gohm = vecmin(node_rout_gohm)
let switch_leakage_max_pa = vecmax(abs(leakage_pa))
print vramp_values node_rout_gohm leakage_pa
echo node_rout_min_gohm = $&node_rout_min_gohm
echo switch_leakage_max_pa = $&switch_leakage_max_pa
.endc
.end
