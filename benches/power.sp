Sialia-Ramp analog supply power over one conversion of 0.3 V
.include $ROOT/benches/whole_circuit.sp

vinput vin_source 0 0.3
vstartpulse start_source 0 pwl(0 0 0.45u 0 0.451u {vddd} 0.65u {vddd} 0.651u 0)
rstartpulse start_source start 1k

.control
set num_threads=1
save done rst_ramp_logic vddd vdda vsupply#branch
tran 2n 60u 0 10n

* Average from the start pulse to done, which covers the reset phase and the whole ramp.
* The power-up discharge of the ramp capacitor lies before it.
let half = 0.5 * vecmax(v(vddd))
let finish = -1
meas tran finish when v(done)=$&half rise=1 > /dev/null
if finish gt 1e-6
  meas tran supply_current avg vsupply#branch from=0.45u to=$&finish > /dev/null
  let analog_power_uw = -supply_current * vecmax(v(vdda)) * 1e6
  echo analog_power_uw = $&analog_power_uw
else
  echo the conversion of 0.3 V has no done
end
.endc
.end
