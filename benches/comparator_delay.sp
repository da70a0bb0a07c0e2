Sialia-Ramp comparator delay on the real ramp, for 0.125 and 0.175 V
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/adc_core.spice

.param vin=0.125
vinput vin_source 0 {vin}

xcore vdda vssa iref vin vstart rst_ramp comp adc_core

* ramp reset, released at 3.2 us
vreset reset_source 0 pulse({vdd} 0 3.2u 1n 1n 1 2)
rreset reset_source rst_ramp 200

* kit standard cell input
cload comp 0 5f

* The ramp node sees 50 to 100 GOhm, so the default gmin (1 TOhm) would bend the ramp.
.options gmin=1e-15 reltol=1e-5 method=gear

.control
set num_threads=1
save v(xcore.ramp) v(vin) v(comp) v(vdda)

* The measures print to /dev/null so that only the figures below reach the report. Each result
* starts out of its range (times at -1 s, the level at -100 V) because a failed measure leaves
* the vector as it was. A comparator that never trips reads as the rest of the run after the
* crossing, a lower bound that fails the row, since a stalled trip has to show as a figure.

* One transient an input, the first 14 us long and the second 28 us, so that each ends well
* after its trip
foreach name 0125 0175
  let input = $name / 1000
  alterparam vin=$&input
  reset
  let stop = 14u + (input - 0.125) * 280u
  tran 5n $&stop 0 10n
  let half = v(vdda)[0] / 2
  let t_cross = -1
  let t_trip = -1
  let high_after_trip = -100
  let comp_peak = -100
  meas tran t_cross when v(xcore.ramp)=v(vin) td=3.2u cross=1 > /dev/null
  if t_cross < 0
    echo Error: the ramp does not cross vin = $&input V
    quit 1
  end
  meas tran comp_peak max v(comp) from=$&t_cross to=$&stop > /dev/null
  if comp_peak < -99
    echo Error: comp could not be read after the crossing at vin = $&input V
    quit 1
  end
  if comp_peak < half
    let delay = (stop - t_cross) * 1e9
  else
    meas tran t_trip when v(comp)=half rise=1 > /dev/null
    if t_trip < 0
      echo Error: comp rises but its trip could not be read at vin = $&input V
      quit 1
    end
    let t_settled = t_trip + 0.2u
    meas tran high_after_trip min v(comp) from=$&t_settled to=$&stop > /dev/null
    if high_after_trip < -99
      echo Error: comp could not be read after its trip at vin = $&input V
      quit 1
    end
    if high_after_trip < half
      echo Error: comp falls back below vdd/2 after its trip at vin = $&input V
      quit 1
    end
    let delay = (t_trip - t_cross) * 1e9
  end
  set delay_$name = $&delay
end

echo delay_0125_ns = $delay_0125
echo delay_0175_ns = $delay_0175
.endc

.end
