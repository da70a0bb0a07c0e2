Sialia-Ramp converter transfer from the comparator's trip times, 0.100 to 0.500 V
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/adc_core.spice

.param vin=0.1
vinput vin_source 0 {vin}

* vin's current, read through a 0 V source between the input network and the pin
vpin vin vin_pin 0
xcore vdda vssa iref vin_pin vstart rst_ramp comp adc_core

* ramp reset, released at 3.2 us
vreset reset_source 0 pulse({vdd} 0 3.2u 1n 1n 1 2)
rreset reset_source rst_ramp 200

* kit standard cell input
cload comp 0 5f

* The ramp node sees 50 to 100 GOhm, so the default gmin (1 TOhm) would bend the ramp.
.options gmin=1e-15 reltol=1e-5 method=gear

.control
set num_threads=1
set numdgt=9
save v(rst_ramp) v(comp) v(vdda) v(xcore.ramp) v(vin_pin) i(vpin)

* One transient an input
* Each run allows a ramp 25 % slower than nominal. The analog code is the time from the release
* to the trip in 100 ns clocks, and a comparator that is already high at the release reads 0,
* as the logic stores it. The ramp's own crossing of the input splits the code into the ramp's
* part and the comparator's delay. vin's current into the pin is averaged over the microsecond
* before the crossing, or from the release where the crossing comes sooner, and its largest
* excursion is taken from the crossing to 1 us after the trip. Every result starts out of its
* range, since a failed measure keeps it.
foreach name 0100 0105 0125 0150 0200 0250 0300 0350 0400 0450 0500
  let input = $name / 1000
  alterparam vin=$&input
  reset
  let length = 5.2e-6 + 1.25 * (input - 0.1) / 3.9e3
  tran 5n $&length 0 10n

  let half = v(vdda)[0] / 2
  let release = -1
  let level = -100
  meas tran release when v(rst_ramp)=$&half fall=1 > /dev/null
  if release lt 0
    echo Error: no release in the run for analog_code_$name
    quit 1
  end
  meas tran level find v(comp) at=$&release > /dev/null
  if level lt -99
    echo Error: comp could not be read at the release in the run for analog_code_$name
    quit 1
  end
  let code = 0
  if level lt half
    let trip = -1
    meas tran trip when v(comp)=$&half rise=1 td=$&release > /dev/null
    if trip lt 0
      echo Error: comp does not trip in the run for analog_code_$name
      quit 1
    end
    let code = (trip - release) / 100e-9
    let crossing = -1
    meas tran crossing when v(xcore.ramp)=v(vin_pin) td=$&release cross=1 > /dev/null
    if crossing lt 0
      echo Error: the ramp does not cross the input in the run for analog_code_$name
      quit 1
    end
    let crossing_code_$name = (crossing - release) / 100e-9
    let delay_ns_$name = (trip - crossing) * 1e9
    print crossing_code_$name delay_ns_$name

    * Input current
    let window_start = crossing - 1e-6
    if window_start lt release
      let window_start = release
    end
    let window_end = trip + 1e-6
    if window_end gt $&length
      echo Error: the run for analog_code_$name ends less than 1 us after the trip
      quit 1
    end
    let before = 1
    let low = 1
    let high = -1
    meas tran before avg i(vpin) from=$&window_start to=$&crossing > /dev/null
    meas tran low min i(vpin) from=$&crossing to=$&window_end > /dev/null
    meas tran high max i(vpin) from=$&crossing to=$&window_end > /dev/null
    if before gt 0.5 or low gt 0.5 or high lt -0.5
      echo Error: the current of vin could not be read in the run for analog_code_$name
      quit 1
    end
    let current_before_na_$name = before * 1e9
    let current_through_na_$name = high * 1e9
    if abs(low) gt abs(high)
      let current_through_na_$name = low * 1e9
    end
    print current_before_na_$name current_through_na_$name
  end
  let analog_code_$name = code
  print analog_code_$name
end
.endc

.end
