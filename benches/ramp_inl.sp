Sialia-Ramp ramp linearity from release to 0.5 V
.include $ROOT/benches/fixture.sp
vinput vin_source 0 0.55

.include $ROOT/cells/adc_core.spice
xcore vdda vssa iref vin vstart rst_ramp comp adc_core
ccomp comp 0 5f

* reset for 3.2 us, as the logic's 32 clocks, through a buffer-like 200 Ohm
vreset reset_source 0 pulse({vdd} 0 3.2u 1n 1n 1 2)
rreset reset_source rst_ramp 200

.options gmin=1e-18 reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

.control
set num_threads=1

* start 10 mV below the window, so the release transient lies outside it
alter vstartlevel dc=0.09

save xcore.ramp vstart_source rst_ramp
tran 20n 130u 0 50n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(xcore.ramp) v(vstart_source) v(rst_ramp)
.endc
.end
