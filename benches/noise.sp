Sialia-Ramp converter noise estimate from .noise, ramp, comparator and kT/C
.include $ROOT/benches/fixture_sources.sp

* Ramp core with its node held
* The ramp node is held at a level through a 0 V source, whose current hsense turns into a voltage
* for .noise (1 V for 1 A).
xcore vdda vssa iref ramp vstart rst_ramp vbp_comp ramp_core
vresetoff rst_ramp 0 0
vhold hold 0 dc 0.3 ac 1
vsense hold ramp 0
hsense sense 0 vsense 1

* Comparator at the same level
* The comparator takes its bias from the core but gets its own copy of the level on inp. On the
* ramp node itself, its linear gain from inp to out at balance (about 1e5) would turn the 9 aF
* between them into -0.7 pF in .ac and put out's noise onto the ramp, where the real trip swings
* out only once.
xcomp vdda vssa vbp_comp inp inn out comparator
vinp inp 0 dc 0.3 ac 1
cload out 0 5f

* Balance
* A fixed inn cannot hold out off the rails at balance, so bbalance moves inn until out sits at
* half the supply. Its gain of 100 is bounded to 100 mV, because an unbounded gain lets the
* operating point settle with out at a rail. inn follows it through 1 TH onto 1 F, so the loop is
* closed for the operating point and its gain at 1 Hz is below 1e-6, and .noise sees inn held and
* the comparator open. The input's own source resistance is left out.
bbalance balance 0 v = v(inp) + 0.1 * tanh(1000 * (v(out) - v(vdda) / 2))
lbalance balance inn 1e12
cbalance inn 0 1

* Temperature of the run, for kT/C
bkelvin kelvin 0 v = temper + 273.15

* Tolerances of the comparator benches
.options gmin=1e-15 reltol=1e-6

.control
set num_threads=1

* Converter and band
* The band starts at 1 Hz, a one-second record, because the mirror's flicker noise has no floor
* below it and the figure grows with every decade taken in.
let lsb_uv = 0.4 / 1024 * 1e6
let clock = 100n
let last_code = 1023
let mid_level = 0.3
let top_level = 0.5
let per_decade = 100
let band_low = 1
let band_high = 100meg
let boltzmann = 1.380649e-23
let pi_value = 3.141592653589793

* Results
* They live in the constant plot and start out of range. Each is written as const.NAME, since a
* plain let inside an analysis' plot makes a new vector there. A check reads only these, because
* ngspice skips an if whose expression names a vector that a failed analysis never made.
let ramp_current_na = -1
let start_level = -1
let supply = -1
let run_kelvin = -1
let out_error = 1
let capacitance_pf = -1
let mid_time_us = -1
let full_time_us = -1
let full_level_v = -1
let ramp_density_10hz_pa = -1
let ramp_density_100khz_pa = -1
let ramp_area = -1
let o1_total = -1
let o1_density_10hz = -1
let gain = -1
let white = -1
let corner = -1
let band_low_hz = -1
let band_high_hz = -1
let ramp_uv = vector(2) * 0 - 1
let comparator_uv = vector(2) * 0 - 1
let comparator_gain = vector(2) * 0 - 1
let ktc_uv = -1

* Operating point at mid-scale
op
let const.ramp_current_na = abs(i(vsense)) * 1e9
let const.start_level = v(vstart)
let const.supply = v(vdda)
let const.run_kelvin = v(kelvin)
let const.out_error = abs(v(out) - v(vdda) / 2)
if ramp_current_na < 80 or ramp_current_na > 120
  echo Error: ramp current of $&ramp_current_na nA at mid-scale
  quit 1
end
if start_level < 0.09 or start_level > 0.11 or supply < 1
  echo Error: vstart at $&start_level V, vdda at $&supply V
  quit 1
end
if run_kelvin < 250 or run_kelvin > 370
  echo Error: run temperature of $&run_kelvin K
  quit 1
end
if out_error > 1m
  echo Error: the balance loop leaves out $&out_error V off half the supply
  quit 1
end

* Capacitance of the ramp node
* C is the imaginary part of the held node's admittance at 1 kHz, five decades above the source's
* and the switch's conductances. It holds the MIM array at this corner and the core's junctions
* and wiring on the node.
ac lin 1 1k 1k
let const.capacitance_pf = imag(i(vsense)) / (2 * pi_value * 1k) * 1e12
if capacitance_pf < 20 or capacitance_pf > 32
  echo Error: ramp node capacitance of $&capacitance_pf pF
  quit 1
end
setplot const
let capacitance = capacitance_pf * 1p
let current = ramp_current_na * 1n

* Integration times
* T runs from the release at vstart to the crossing, on the slope I/C of this corner. Mid-scale is
* the crossing of 0.3 V. Full scale is the last crossing that a conversion sees, of 0.5 V or of
* code 1023, whichever the ramp reaches first.
let crossing_time = vector(2) * 0
let crossing_time[0] = capacitance * (mid_level - start_level) / current
let last_code_level = start_level + current * last_code * clock / capacitance
let full_level_v = top_level
if last_code_level < top_level
  let full_level_v = last_code_level
end
let crossing_time[1] = capacitance * (full_level_v - start_level) / current
let mid_time_us = crossing_time[0] * 1e6
let full_time_us = crossing_time[1] * 1e6
if mid_time_us < 30 or mid_time_us > 80 or full_time_us < 60 or full_time_us > 120
  echo Error: integration times of $&mid_time_us and $&full_time_us us
  quit 1
end
let held_level = vector(2) * 0
let held_level[0] = mid_level
let held_level[1] = full_level_v

let ktc_uv = sqrt(boltzmann * run_kelvin / capacitance) * 1e6

let level_index = 0
while level_index < 2
  let level = held_level[level_index]
  let time = crossing_time[level_index]
  alter vhold dc = $&level
  alter vinp dc = $&level

  * Ramp current noise on the integrator
  * The weight (sin(pi f T) / (pi f))^2 is taken as it is up to 8/T and by its mean 1 / (2 (pi f)^2)
  * above, where the grid would alias its lobes. The part above 8/T is about 1 % of the white part.
  let const.ramp_density_10hz_pa = -1
  let const.ramp_density_100khz_pa = -1
  let const.ramp_area = -1
  noise v(sense) vhold dec $&per_decade $&band_low $&band_high
  setplot previous
  let points = length(frequency)
  let f = real(frequency)
  let density = onoise_spectrum
  let const.ramp_density_10hz_pa = density[per_decade] * 1e12
  let const.ramp_density_100khz_pa = density[5 * per_decade] * 1e12
  let lobes = f le 8 / time
  let exact_weight = (sin(pi_value * f * time) / (pi_value * f))^2
  let mean_weight = 0.5 / (pi_value * f)^2
  let weight = lobes * exact_weight + (1 - lobes) * mean_weight
  let integrand = density^2 * weight
  let steps = f[1, points - 1] - f[0, points - 2]
  let sides = integrand[1, points - 1] + integrand[0, points - 2]
  let const.ramp_area = mean(steps * sides / 2) * (points - 1)
  let const.band_low_hz = f[0]
  let const.band_high_hz = f[points - 1]
  setplot const
  if ramp_density_10hz_pa < 0.1 or ramp_density_100khz_pa < 1m or ramp_area <= 0
    echo Error: ramp current noise of $&ramp_density_10hz_pa pA/rtHz at 10 Hz and $&ramp_density_100khz_pa at 100 kHz
    quit 1
  end
  if ramp_density_10hz_pa < 3 * ramp_density_100khz_pa
    echo Error: the ramp current shows no flicker noise, so the kit's noise models are not in the run
    quit 1
  end
  let ramp_uv[level_index] = sqrt(ramp_area) / capacitance * 1e6

  * Comparator at balance
  let const.out_error = 1
  op
  let const.out_error = abs(v(out) - v(vdda) / 2)
  if out_error > 1m
    echo Error: the balance loop leaves out $&out_error V off half the supply at $&level V
    quit 1
  end
  let const.o1_total = -1
  let const.o1_density_10hz = -1
  let const.gain = -1
  let const.white = -1
  let const.corner = -1
  noise v(xcomp.o1) vinp dec $&per_decade $&band_low $&band_high
  let const.o1_total = onoise_total
  setplot previous
  let f = real(frequency)
  let const.o1_density_10hz = onoise_spectrum[per_decade]
  let const.gain = onoise_spectrum[0] / inoise_spectrum[0]
  let const.white = vecmin(inoise_spectrum)
  let white_frequency = vecmax((inoise_spectrum le white) * f)
  let flicker = (inoise_spectrum^2 ge 2 * white^2) * (f lt white_frequency)
  let const.corner = vecmax(flicker * f)
  setplot const
  if o1_total <= 0 or o1_density_10hz < 1e-12 or gain < 0.1 or white <= 0 or corner <= 0
    echo Error: o1 shows no noise or does not follow inp at $&level V
    quit 1
  end
  let comparator_gain[level_index] = gain
  let comparator_uv[level_index] = o1_total / gain * 1e6
  if level_index = 0
    let ramp_density_10hz_mid_pa = ramp_density_10hz_pa
    let ramp_density_100khz_mid_pa = ramp_density_100khz_pa
    let comparator_white_nv = white * 1e9
    let comparator_corner_khz = corner / 1k
  end
  let level_index = level_index + 1
end

let ramp_mid_uv = ramp_uv[0]
let ramp_full_uv = ramp_uv[1]
let comparator_mid_uv = comparator_uv[0]
let comparator_full_uv = comparator_uv[1]
let comparator_gain_mid = comparator_gain[0]
let comparator_gain_full = comparator_gain[1]
if ramp_mid_uv <= 0 or ramp_full_uv <= 0 or comparator_mid_uv <= 0 or comparator_full_uv <= 0
  echo Error: a part of the noise was not computed
  quit 1
end

* Sum in power
let noise_mid_uv = sqrt(ramp_mid_uv^2 + comparator_mid_uv^2 + ktc_uv^2)
let noise_full_uv = sqrt(ramp_full_uv^2 + comparator_full_uv^2 + ktc_uv^2)
let noise_mid_lsb = noise_mid_uv / lsb_uv
let noise_full_lsb = noise_full_uv / lsb_uv

echo ramp_current_na = $&ramp_current_na
echo capacitance_pf = $&capacitance_pf
echo mid_time_us = $&mid_time_us
echo full_time_us = $&full_time_us
echo full_level_v = $&full_level_v
echo band_low_hz = $&band_low_hz
echo band_high_hz = $&band_high_hz
echo ramp_density_10hz_pa = $&ramp_density_10hz_mid_pa
echo ramp_density_100khz_pa = $&ramp_density_100khz_mid_pa
echo ramp_mid_uv = $&ramp_mid_uv
echo ramp_full_uv = $&ramp_full_uv
echo comparator_gain_mid = $&comparator_gain_mid
echo comparator_gain_full = $&comparator_gain_full
echo comparator_white_nv = $&comparator_white_nv
echo comparator_corner_khz = $&comparator_corner_khz
echo comparator_mid_uv = $&comparator_mid_uv
echo comparator_full_uv = $&comparator_full_uv
echo ktc_uv = $&ktc_uv
echo noise_mid_uv = $&noise_mid_uv
echo noise_full_uv = $&noise_full_uv
echo noise_mid_lsb = $&noise_mid_lsb
echo noise_full_lsb = $&noise_full_lsb
.endc
.end
