Sialia-Ramp comparator hand-over charge on the ramp
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/adc_core.spice

* 0.175 V is code 192, where the offset budget is written, and its trip comes at 21 to 25 us
* over the corners, so each run ends at 30 us.
.param vin=0.175
vinput vin_source 0 {vin}

xcore vdda vssa iref vin vstart rst_ramp comp adc_core
ccomp comp 0 5f

* ramp reset, released at 3.2 us
vreset reset_source 0 pulse({vdd} 0 3.2u 1n 1n 1 2)
rreset reset_source rst_ramp 200

.options gmin=1e-18 reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
save xcore.ramp vin comp vdda

* The measures print to /dev/null so that only the figures below reach the report. Each result
* starts out of its range (times at -1 s, levels at -100 V) because a failed measure leaves the
* vector as it was.

* Figures of the tripping run, kept in the constant plot across the second run
let kept = vector(3) * 0

* Tripping run
tran 20n 30u 0 50n
let half = v(vdda)[0] / 2
let t_cross = -1
let t_trip = -1
meas tran t_cross when v(xcore.ramp)=v(vin) td=3.2u cross=1 > /dev/null
meas tran t_trip when v(comp)=half rise=1 > /dev/null
if t_cross < 0 or t_trip < 0
  echo Error: the ramp or comp did not cross in the tripping run
  quit 1
end

* The shift is read 3 us after the trip, once the tail has moved over and comp has settled.
let t_after = t_trip + 3u
if t_after > 29u
  echo Error: the trip comes too late to read the ramp 3 us after it
  quit 1
end
let t_settled = t_trip + 0.2u
set t_trip = $&t_trip
set t_after = $&t_after
let ramp_at_trip = -100
let ramp_after = -100
let low_after_trip = -100
meas tran ramp_at_trip find v(xcore.ramp) at=$t_trip > /dev/null
meas tran ramp_after find v(xcore.ramp) at=$t_after > /dev/null
meas tran low_after_trip min v(comp) from=$&t_settled to=30u > /dev/null
if ramp_at_trip < -99 or ramp_after < -99 or low_after_trip < -99
  echo Error: a measure of the tripping run failed
  quit 1
end
if low_after_trip < half
  echo Error: comp falls back below vdd/2 after its trip
  quit 1
end
let kept[0] = ramp_at_trip
let kept[1] = ramp_after
let kept[2] = (t_trip - t_cross) * 1e9

* Quiet run, input above the range
alterparam vin=0.55
reset
tran 20n 30u 0 50n
let half = v(vdda)[0] / 2
let t_before = $t_after - 10u
let quiet_at_trip = -100
let quiet_after = -100
let quiet_before = -100
let high_quiet = -100
meas tran quiet_at_trip find v(xcore.ramp) at=$t_trip > /dev/null
meas tran quiet_after find v(xcore.ramp) at=$t_after > /dev/null
meas tran quiet_before find v(xcore.ramp) at=$&t_before > /dev/null
meas tran high_quiet max v(comp) from=0 to=30u > /dev/null
if quiet_at_trip < -99 or quiet_after < -99 or quiet_before < -99 or high_quiet < -99
  echo Error: a measure of the quiet run failed
  quit 1
end
if high_quiet > half
  echo Error: comp trips in the quiet run
  quit 1
end

* One LSB is the quiet ramp's rise in a 100 ns clock, over the 10 us before the reading.
let lsb = (quiet_after - quiet_before) / 10u * 100n
if lsb <= 0
  echo Error: the quiet ramp does not rise
  quit 1
end
let shift = (quiet_after - kept[1]) / lsb
let shift_at_trip = (quiet_at_trip - kept[0]) / lsb
let delay = kept[2]
let lsb_mv = lsb * 1e3

echo handover_lsb = $&shift
echo handover_at_trip_lsb = $&shift_at_trip
echo delay_ns = $&delay
echo lsb_mv = $&lsb_mv
.endc

.end
