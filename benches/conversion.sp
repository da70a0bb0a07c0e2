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
let read_delay = 50e-9

* Edges through half the logic supply
* Each edge is interpolated between its two samples, as meas does, but taken from vectors, so
* that a slot without an edge leaves no failed measure behind.
let last = length(time) - 1
let prior = last - 1
let early = time[0,prior]
let late = time[1,last]
let done_early = v(done)[0,prior]
let done_late = v(done)[1,last]
let done_rises = (done_early lt half) and (done_late ge half)
let done_times = early + (half - done_early) / (done_late - done_early + (done_late eq done_early)) * (late - early)
let reset_early = v(rst_ramp_logic)[0,prior]
let reset_late = v(rst_ramp_logic)[1,last]
let reset_falls = (reset_early gt half) and (reset_late le half)
let reset_times = early + (half - reset_early) / (reset_late - reset_early + (reset_late eq reset_early)) * (late - early)

* Release and done of each slot
* A slot takes the first release in its first 5 us and the first done after it, within 26 us and
* before the slot ends. A stalled conversion then costs only its own slot, and its late done
* can't stand in for a later slot's. A slot without its done reads -1 for its code and ramp
* time, which no code row admits, and its code bus is never read.
let codes = 0 * vector(4) - 1
let ramp_times = 0 * vector(4) - 1
let finished = 0 * vector(4)
let conversions_finished = 0
let index = 0
while index < 4
  let number = index + 1
  let slot_start = index * slot
  let slot_end = slot_start + slot
  let releases = reset_falls and (reset_times gt slot_start) and (reset_times lt slot_start + 5e-6)
  if vecmax(releases) gt 0
    let release = vecmin(releases * reset_times + (1 - releases) * slot_end)
    let limit = release + timeout
    if limit gt slot_end - read_delay
      let limit = slot_end - read_delay
    end
    let finishes = done_rises and (done_times gt release) and (done_times lt limit)
    if vecmax(finishes) gt 0
      let finish = vecmin(finishes * done_times + (1 - finishes) * slot_end)
      let sample = finish + read_delay
      let code = 0
      let weight = 1
      foreach bit 0 1 2 3 4 5 6 7 8 9
        let level = -100
        meas tran level find v(code$bit) at=$&sample > /dev/null
        if level lt -99
          echo Error: code bit $bit of conversion $&number could not be read
          quit 1
        end
        if level gt half
          let code = code + weight
        end
        let weight = 2 * weight
      end
      let codes[index] = code
      let ramp_times[index] = finish - release
      let finished[index] = 1
      let conversions_finished = conversions_finished + 1
    else
      echo conversion $&number has no done within 26 us of its release
    end
  else
    echo conversion $&number has no release in the first 5 us of its slot
  end
  let index = index + 1
end

* Figures
* A step that misses one of its codes reads -1 for the smaller step and 1024 for the difference,
* more than any two codes can differ, so both step rows fail. A margin needs all four.
let code_0100 = codes[0]
let code_0125 = codes[1]
let code_0150 = codes[2]
let code_0175 = codes[3]
let step_min_lsb = -1
let step_difference_lsb = 1024
if finished[1] and finished[2] and finished[3]
  let step_low = code_0150 - code_0125
  let step_high = code_0175 - code_0150
  let step_min_lsb = step_low
  if step_high lt step_low
    let step_min_lsb = step_high
  end
  let step_difference_lsb = abs(step_high - step_low)
end
let ramp_time_0175_us = -1
if finished[3]
  let ramp_time_0175_us = ramp_times[3] * 1e6
end
let timeout_margin_us = -1
if conversions_finished eq 4
  let timeout_margin_us = (timeout - vecmax(ramp_times)) * 1e6
end
echo conversions_finished = $&conversions_finished
echo code_0100 = $&code_0100
echo code_0125 = $&code_0125
echo code_0150 = $&code_0150
echo code_0175 = $&code_0175
echo step_min_lsb = $&step_min_lsb
echo step_difference_lsb = $&step_difference_lsb
echo ramp_time_0175_us = $&ramp_time_0175_us
echo timeout_margin_us = $&timeout_margin_us
.endc
.end
