Sialia-Ramp comparator hand-over charge on the ramp
.include $ROOT/benches/fixture.sp
.include $ROOT/cells/adc_core.spice

* 0.175 V is code 192, where the offset budget is written, and its trip comes at 21 to 25 us
* over the corners, so each run ends at 30 us.
.param vin=0.175
vinput vin_source 0 {vin}

* vin's current, read through a 0 V source between the input network and the pin
vpin vin vin_pin 0
xcore vdda vssa iref vin_pin vstart rst_ramp comp adc_core
ccomp comp 0 5f

* ramp reset, released at 3.2 us
vreset reset_source 0 pulse({vdd} 0 3.2u 1n 1n 1 2)
rreset reset_source rst_ramp 200

.options gmin=1e-18 reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1
save xcore.ramp vin_pin comp vdda i(vpin)

* The measures print to /dev/null so that only the figures below reach the report. Each result
* starts out of its range (times at -1 s, levels at -100 V, currents at 1 A) because a failed
* measure leaves the vector as it was.

* PMOS models
* The kit defines its PSP models inside the sg13_lv_pmos subcircuit, so every PMOS instance has
* a model of its own, and altermod reaches a model by its name only. The names come from the
* expanded netlist, so the gate current goes off in every PMOS of the core, the ramp source's,
* the bias's and the comparator's alike, not in the pair alone. Each pair of runs still gives
* the pair's part: the tripping and the quiet run lose the other devices' gate current alike,
* and the shift is their difference.
listing r > pmos_listing.txt
* setcs keeps the case of the command line, which set folds to lower case, path and all.
setcs pmos_models = ( `tclsh $ROOT/benches/pmos_models.tcl pmos_listing.txt` )
if $#pmos_models = 0
  echo Error: the expanded netlist holds no PMOS model of the kit
  quit 1
end

* One pair of runs with the gate current and one without
* altermod sets SWIGATE, PSP 103's switch of every gate current, to 0. reset reloads the circuit
* and its models, so the switch is set again before each run.
foreach gate_current 1 0

  * Tripping run
  alterparam vin=0.175
  reset
  if $gate_current = 0
    foreach model $pmos_models
      altermod $model swigate=0
    end
  end
  tran 20n 30u 0 50n
  let half = v(vdda)[0] / 2
  let t_cross = -1
  let t_trip = -1
  meas tran t_cross when v(xcore.ramp)=v(vin_pin) td=3.2u cross=1 > /dev/null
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
  set ramp_at_trip = $&ramp_at_trip
  set ramp_after = $&ramp_after
  let delay = (t_trip - t_cross) * 1e9
  set delay_$gate_current = $&delay

  * vin's current at rest and before the crossing
  * With the ramp held in reset every node is still, so vin's current is the gate current
  * alone. Once the ramp moves, the pair's capacitance adds a displacement current, which the
  * switch leaves as it is.
  let resting = 1
  let t_window = t_cross - 1u
  let crossing_current = 1
  meas tran resting avg i(vpin) from=1u to=3u > /dev/null
  meas tran crossing_current avg i(vpin) from=$&t_window to=$&t_cross > /dev/null
  if resting > 0.5 or crossing_current > 0.5
    echo Error: the current of vin could not be read in the tripping run
    quit 1
  end
  let resting_pa = resting * 1e12
  let crossing_current_na = crossing_current * 1e9
  set resting_$gate_current = $&resting_pa
  set crossing_current_$gate_current = $&crossing_current_na

  * Quiet run, input above the range
  alterparam vin=0.55
  reset
  if $gate_current = 0
    foreach model $pmos_models
      altermod $model swigate=0
    end
  end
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
  let shift = (quiet_after - $ramp_after) / lsb
  let shift_at_trip = (quiet_at_trip - $ramp_at_trip) / lsb
  let lsb_mv = lsb * 1e3
  set shift_$gate_current = $&shift
  set shift_at_trip_$gate_current = $&shift_at_trip
  set lsb_mv_$gate_current = $&lsb_mv
end

* The switch must take vin's resting current down to a tenth or less.
let resting_on = $resting_1
let resting_off = $resting_0
if abs(resting_off) > 0.1 * abs(resting_on)
  echo Error: the resting current of vin is $resting_0 pA without the gate current against $resting_1 pA with it
  quit 1
end
let tunnelling = $shift_1 - $shift_0

echo handover_lsb = $shift_1
echo handover_at_trip_lsb = $shift_at_trip_1
echo delay_ns = $delay_1
echo lsb_mv = $lsb_mv_1
echo handover_without_tunnelling_lsb = $shift_0
echo tunnelling_lsb = $&tunnelling
echo resting_input_current_pa = $resting_1
echo resting_input_current_without_tunnelling_pa = $resting_0
echo crossing_input_current_na = $crossing_current_1
echo crossing_input_current_without_tunnelling_na = $crossing_current_0
.endc

.end
