Sialia-Ramp comparator input offset, the static trip point under mismatch
.include $ROOT/benches/fixture.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* inn at mid-range through the input network
vinput vin_source 0 0.3

* Bias as in ramp_core
* The leaves are placed here so that vbp_comp comes from bias_gen itself. The ramp node, which is
* inp in the converter, is forced by the swept source.
xmirror vdda iref d_ref d_ramp mirror_array
xsource d_ref d_ramp vb2 iref ramp ramp_source
xbias vdda vssa iref vb2 vbp_comp bias_gen
vramp ramp 0 0.3

xcomp vdda vssa vbp_comp ramp vin comp comparator

* the kit buffer that comp drives into the logic
xcomp_buffer comp_logic comp vddd vssa sg13g2_buf_1

* Near the trip the gain from inp to comp is about 1e5, and in one seeded sample the default
* 50 iterations of a sweep point failed and ngspice fell back to a transient operating point.
.options reltol=1e-6 gmin=1e-15 itl2=500

.control
set num_threads=1
save v(ramp) v(vin) v(comp) v(vdda)

* The sweep spans 40 mV around inn, many sigma of offset, in 10 uV steps.
dc vramp 0.28 0.32 10u
let half = v(vdda)[0] / 2

* A failed measure keeps its old value, so each result starts out of range.
let trip = -100
let low_before = 100
let high_after = -100
meas dc trip find v(ramp) when v(comp)=half rise=1 > /dev/null
if trip < -99
  echo Error: comp never rises through vdd/2 over the sweep
  quit 1
end

* comp must stay low up to 1 mV below the trip and high from 1 mV above it
let below = trip - 1m
let above = trip + 1m
meas dc low_before max v(comp) from=0.28 to=$&below > /dev/null
meas dc high_after min v(comp) from=$&above to=0.32 > /dev/null
if low_before > half or high_after < half
  echo Error: comp is not low below the trip and high above it
  quit 1
end

let offset_mv = (trip - mean(v(vin))) * 1000
echo offset_mv = $&offset_mv
.endc

.end
