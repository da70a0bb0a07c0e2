Sialia-Ramp reference loop power-up and settling
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.55

* Supply edge
* The core runs from its own supply node, which rises from 0 to vdd between 1 and 6 us through
* 10 Ohm. The fixture's vdda stays unused.
vpower power_source 0 pwl(0 0 1u 0 6u {vdd})
rpower power_source supply 10

xcore supply vssa iref ramp guard rst_ramp vbp_comp ramp_core
xcomparator supply vssa vbp_comp ramp vin comp comparator
ccomp comp 0 5f

* Ramp node forced at mid-ramp, switch guarded
* The current into vramp is the ramp source's less the comparator input's, so the comparator's
* bias settling shows in it as it would on the ramp.
vramp ramp 0 0.3
vguard guard 0 0.3
vresetoff rst_ramp 0 0

* Holders at both ends of the loop
* hold_high ties vg to the supply and hold_low ties it to 0 until 10 us, 4 us after the supply
* is up. Their gate drives follow the supply as a power-on reset would, and both holders stay in
* place, off, in the other runs. Off, each gate sits 0.3 V beyond its rail, because the 1/1
* NMOS with its gate on vssa draws about 6 nA from iref at ff_hot.
.param hold_high=0 hold_low=0
xholdhigh iref hold_high_gate supply supply sg13_lv_pmos w=1u l=1u ng=1 m=1
vholdhigh hold_high_source 0 pwl(0 {0.3 * (1 - hold_high)} 1u {0.3 * (1 - hold_high)}
+ 6u {(vdd + 0.3) * (1 - hold_high)} 10u {(vdd + 0.3) * (1 - hold_high)} 10.1u {vdd + 0.3})
rholdhigh hold_high_source hold_high_gate 10k
xholdlow iref hold_low_gate vssa vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
vholdlow hold_low_source 0 pwl(0 {-0.3 * (1 - hold_low)} 1u {-0.3 * (1 - hold_low)}
+ 6u {vdd * hold_low - 0.3 * (1 - hold_low)} 10u {vdd * hold_low - 0.3 * (1 - hold_low)} 10.1u -0.3)
rholdlow hold_low_source hold_low_gate 10k

.options gmin=1e-18 reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
save supply i(vramp) xcore.vb2 hold_high_gate hold_low_gate

* The measures print to /dev/null so that only the figures below reach the report. Each result
* starts out of its range because a failed measure leaves the vector as it was.

* Figures of the free start, vg held high and vg held low, kept in the constant plot
let settle = vector(3) * 0
let final_current = vector(3) * 0
let final_vb2 = vector(3) * 0
let overshoot_pct = -1

foreach index 0 1 2
  let high_flag = $index eq 1
  let low_flag = $index eq 2
  alterparam hold_high = $&high_flag
  alterparam hold_low = $&low_flag
  reset
  tran 20n 30u 0 50n

  let n = length(time)
  let supply_top = v(supply)[n - 1]
  let supply_90 = 0.9 * supply_top
  let half = supply_top / 2
  let current_end = i(vramp)[n - 1]
  let vb2_end = v(xcore.vb2)[n - 1]
  let current_band = 1e-3 * current_end

  * Settling counts from the supply's 90 % for the free start, and from the release otherwise.
  * Below 90 % the forcing source still drives the unpowered core's junctions, so the overshoot
  * counts from there too. A held start must begin from its end, with the ramp current near 0
  * when vg is high and far above its final value when vg is low.
  let t_start = -1
  let current_peak = -1
  let current_held = -1
  if $index = 0
    meas tran t_start when v(supply)=supply_90 rise=1 > /dev/null
    meas tran current_peak max i(vramp) from=$&t_start to=30u > /dev/null
    let overshoot_pct = (current_peak - current_end) / current_end * 100
  end
  if $index = 1
    meas tran t_start when v(hold_high_gate)=half rise=1 > /dev/null
    meas tran current_held find i(vramp) at=9.9u > /dev/null
    if abs(current_held) > 0.1 * current_end
      echo Error: vg held high leaves a ramp current of $&current_held A
      quit 1
    end
  end
  if $index = 2
    meas tran t_start when v(hold_low_gate)=half fall=1 > /dev/null
    meas tran current_held find i(vramp) at=9.9u > /dev/null
    if current_held < 2 * current_end
      echo Error: vg held low leaves a ramp current of $&current_held A
      quit 1
    end
  end

  let current_drift = -1
  let vb2_drift = -1
  meas tran current_drift pp i(vramp) from=20u to=30u > /dev/null
  meas tran vb2_drift pp v(xcore.vb2) from=20u to=30u > /dev/null
  if t_start < 0 or current_drift < 0 or vb2_drift < 0 or ($index = 0 and current_peak < 0)
    echo Error: a measure of run $index failed
    quit 1
  end

  * The end of the run stands for the final value only once its last 10 us hold still.
  if current_end < 50n or current_drift > current_band / 10 or vb2_drift > 0.1m
    echo Error: run $index has not settled by its end
    quit 1
  end

  * The last sample outside either band
  let current_out = abs(i(vramp) - current_end) gt current_band
  let vb2_out = abs(v(xcore.vb2) - vb2_end) gt 1m
  let t_last_out = vecmax(time * (current_out or vb2_out))
  let settle[$index] = max(t_last_out - t_start, 0) * 1e6
  let final_current[$index] = current_end * 1e9
  let final_vb2[$index] = vb2_end
end

let settle_us = vecmax(settle)
let settle_free_us = settle[0]
let settle_high_us = settle[1]
let settle_low_us = settle[2]
let current_free_na = final_current[0]
let current_high_na = final_current[1]
let current_low_na = final_current[2]
let vb2_free_v = final_vb2[0]
let vb2_high_v = final_vb2[1]
let vb2_low_v = final_vb2[2]
let current_difference_pct = (vecmax(final_current) - vecmin(final_current)) / final_current[0] * 100
let vb2_difference_mv = (vecmax(final_vb2) - vecmin(final_vb2)) * 1e3

echo settle_us = $&settle_us
echo settle_free_us = $&settle_free_us
echo settle_high_us = $&settle_high_us
echo settle_low_us = $&settle_low_us
echo overshoot_pct = $&overshoot_pct
echo current_free_na = $&current_free_na
echo current_high_na = $&current_high_na
echo current_low_na = $&current_low_na
echo vb2_free_v = $&vb2_free_v
echo vb2_high_v = $&vb2_high_v
echo vb2_low_v = $&vb2_low_v
echo current_difference_pct = $&current_difference_pct
echo vb2_difference_mv = $&vb2_difference_mv
.endc
.end
