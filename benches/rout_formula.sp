Sialia-Ramp output resistance from the operating point, against .ac of the same transistors
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

* Ramp current source, leaves as in ramp_core
* The formula reads device probes, which only the schematic keeps, so the leaves are placed here.
xmirror vdda iref d_ref d_ramp mirror_array
xsource d_ref d_ramp vb2 iref ramp ramp_source
xbias vdda vssa iref vb2 vbp_comp bias_gen

vramp ramp 0 dc 0.1 ac 1

.options gmin=1e-18 reltol=1e-7 abstol=1e-16

.control
set num_threads=1
let points = 46
let step = 1e-3
let vramp_values = vector(points) * 0.01 + 0.1
let rout_channel = vector(points)
let gate_current = vector(points)
let gate_current_above = vector(points)
let rout_ac = vector(points)
let m1_margin = vector(points)
let m2_margin = vector(points)
let index = 0
while index < points
  let vnow = vramp_values[index]

  * channel terms
  alter vramp dc = $&vnow
  op
  let gds1 = @n.xmirror.xm1a.nsg13_lv_pmos[gds] + @n.xmirror.xm1b.nsg13_lv_pmos[gds]
  let ro1 = 1 / gds1
  let ro2 = 1 / @n.xsource.xm2.nsg13_lv_pmos[gds]
  let gm2 = @n.xsource.xm2.nsg13_lv_pmos[gm]
  let const.rout_channel[index] = ro1 + ro2 + gm2 * ro1 * ro2
  let const.gate_current[index] = @n.xsource.xm2.nsg13_lv_pmos[igd]
  let const.m1_margin[index] = v(vdda) - v(d_ramp) - @n.xmirror.xm1a.nsg13_lv_pmos[vdss]
  let const.m2_margin[index] = v(d_ramp) - v(ramp) - @n.xsource.xm2.nsg13_lv_pmos[vdss]
  destroy all

  * M2's gate tunnelling from the ramp to vb2
  * It is a conductance straight to the low-impedance vb2, which the cascode does not multiply,
  * and the model keeps it out of gds. Its slope comes from a second point 1 mV up.
  let vabove = vnow + step
  alter vramp dc = $&vabove
  op
  let const.gate_current_above[index] = @n.xsource.xm2.nsg13_lv_pmos[igd]
  destroy all

  * the same transistors by .ac
  alter vramp dc = $&vnow
  ac lin 1 1 1
  let const.rout_ac[index] = -1 / real(i(vramp))
  destroy all
  let index = index + 1
end

let gate_conductance = abs(gate_current_above - gate_current) / step
let rout_formula = 1 / (1 / rout_channel + gate_conductance)
let rout_ac_gohm = rout_ac / 1e9
let rout_channel_gohm = rout_channel / 1e9
let rout_formula_gohm = rout_formula / 1e9
let gate_gohm = 1e-9 / gate_conductance
let disagreement_pct = 100 * abs(rout_formula - rout_ac) / rout_ac
let m1_margin_mv = m1_margin * 1e3
let m2_margin_mv = m2_margin * 1e3
print vramp_values rout_ac_gohm rout_formula_gohm rout_channel_gohm gate_gohm disagreement_pct
print vramp_values m1_margin_mv m2_margin_mv

let rout_formula_min_gohm = vecmin(rout_formula_gohm)
let rout_channel_min_gohm = vecmin(rout_channel_gohm)
let formula_disagreement_pct = vecmax(disagreement_pct)
let m1_margin_055_mv = m1_margin_mv[points - 1]
let m2_margin_055_mv = m2_margin_mv[points - 1]
echo rout_formula_min_gohm = $&rout_formula_min_gohm
echo rout_channel_min_gohm = $&rout_channel_min_gohm
echo formula_disagreement_pct = $&formula_disagreement_pct
echo m1_margin_055_mv = $&m1_margin_055_mv
echo m2_margin_055_mv = $&m2_margin_055_mv
.endc
.end
