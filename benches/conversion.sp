Sialia-Ramp whole-circuit conversions of 0.100, 0.125, 0.150 and 0.175 V
.include $ROOT/benches/whole_circuit.sp

* Conversion slots
* d_cosim runs once a process, so one transient holds all four conversions. Each slot is 30 us:
* vin steps at 0.1 us while the ramp is held in reset, start rises at 0.45 us for two clocks,
* and the ramp is released 32 clocks later with 26 us left for the trip.
vinput vin_source 0 pwl(0 0.100 0.1u 0.100 0.11u 0.100 30.1u 0.100 30.11u 0.125
+ 60.1u 0.125 60.11u 0.150 90.1u 0.150 90.11u 0.175)
vstartpulse start_source 0 pulse(0 {vddd} 0.45u 1n 1n 199n 30u)
rstartpulse start_source start 1k

.control
set num_threads=1
save done rst_ramp_logic vddd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
tran 2n 120u 0 10n

let half = 0.5 * vecmax(v(vddd))
let slot = 30e-6
let timeout = 26e-6
let codes = vector(4)
let ramp_times = vector(4)
let failures = 0
let index = 0
while index < 4
  let number = index + 1
  let slot_start = index * slot
  let release = -1
  let finish = -1
  meas tran release when v(rst_ramp_logic)=$&half fall=$&number > /dev/null
  meas tran finish when v(done)=$&half rise=$&number > /dev/null

  * the k-th release and done must both fall in the k-th slot
  let release_ok = (release gt slot_start) and (release lt slot_start + 5e-6)
  let finish_ok = (finish gt release) and (finish lt release + timeout)
  if release_ok and finish_ok
    let sample = finish + 50e-9
    let code = 0
    let weight = 1
    foreach bit 0 1 2 3 4 5 6 7 8 9
      let level = -1
      meas tran level find v(code$bit) at=$&sample > /dev/null
      if level gt half
        let code = code + weight
      end
      let weight = 2 * weight
    end
    let codes[index] = code
    let ramp_times[index] = finish - release
  else
    echo conversion $&number has no done within 26 us of its release
    let failures = failures + 1
  end
  let index = index + 1
end

if failures eq 0
  let code_0100 = codes[0]
  let code_0125 = codes[1]
  let code_0150 = codes[2]
  let code_0175 = codes[3]
  let step_low = code_0150 - code_0125
  let step_high = code_0175 - code_0150
  let step_min_lsb = step_low
  if step_high lt step_low
    let step_min_lsb = step_high
  end
  let step_difference_lsb = abs(step_high - step_low)
  let ramp_time_0175_us = ramp_times[3] * 1e6
  let timeout_margin_us = (timeout - vecmax(ramp_times)) * 1e6
  echo code_0100 = $&code_0100
  echo code_0125 = $&code_0125
  echo code_0150 = $&code_0150
  echo code_0175 = $&code_0175
  echo step_min_lsb = $&step_min_lsb
  echo step_difference_lsb = $&step_difference_lsb
  echo ramp_time_0175_us = $&ramp_time_0175_us
  echo timeout_margin_us = $&timeout_margin_us
end
.endc
.end
