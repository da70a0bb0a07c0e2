Sialia-Ramp ramp source output resistance over the ramp
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.3

* core's current source, without capacitor and comparator
.include $ROOT/cells/adc_core.spice
xcurrent vdda vssa iref ramp vbp_comp ramp_current_source

* ramp node forced, AC drive for the impedance
vramp ramp 0 dc 0.1 ac 1

* gmin far below the 67 pS of a 15 GOhm node
.options gmin=1e-18 reltol=1e-7 abstol=1e-16

.control
set num_threads=1
let points = 46
let vramp_values = vector(points) * 0.01 + 0.1
let rout_ac = vector(points)
let rout_formula = vector(points)
let index = 0
while index < points
  let vnow = vramp_values[index]
  alter vramp dc = $&vnow
  op
  let gds1 = @n.xcurrent.xmirror.xm1a.nsg13_lv_pmos[gds] + @n.xcurrent.xmirror.xm1b.nsg13_lv_pmos[gds]
  let ro1 = 1 / gds1
  let ro2 = 1 / @n.xcurrent.xsource.xm2.nsg13_lv_pmos[gds]
  let gm2 = @n.xcurrent.xsource.xm2.nsg13_lv_pmos[gm]
  let rout_formula[index] = ro1 + ro2 + gm2 * ro1 * ro2

  * saturation margins at the top of the ramp
  let vsd1 = v(vdda) - v(xcurrent.d_ramp)
  let vsd2 = v(xcurrent.d_ramp) - v(ramp)
  let m1_margin = vsd1 - @n.xcurrent.xmirror.xm1a.nsg13_lv_pmos[vdss]
  let m2_margin = vsd2 - @n.xcurrent.xsource.xm2.nsg13_lv_pmos[vdss]
  let m1_margin_mv = m1_margin * 1e3
  let m2_margin_mv = m2_margin * 1e3
  set m1_margin_text = $&m1_margin_mv
  set m2_margin_text = $&m2_margin_mv
  ac lin 1 1 1
  let rout_ac[index] = -1 / real(i(vramp))
  destroy all
  let index = index + 1
end
let rout_ac_gohm = rout_ac / 1e9
let rout_formula_gohm = rout_formula / 1e9
let disagreement = 100 * abs(rout_formula - rout_ac) / rout_ac
let rout_min_gohm = vecmin(rout_ac_gohm)
let rout_formula_min_gohm = vecmin(rout_formula_gohm)
let rout_disagreement_pct = vecmax(disagreement)
print vramp_values rout_ac_gohm rout_formula_gohm disagreement
echo rout_min_gohm = $&rout_min_gohm
echo rout_formula_min_gohm = $&rout_formula_min_gohm
echo rout_disagreement_pct = $&rout_disagreement_pct
echo m1_margin_055_mv = $m1_margin_text
echo m2_margin_055_mv = $m2_margin_text
.endc
.end
