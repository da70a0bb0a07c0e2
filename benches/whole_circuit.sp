* Whole circuit with its logic, shared by the conversion and power benches
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/clock.sp
.include $ROOT/benches/logic.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/adc_core.spice
.include $ROOT/cells/sialia_ramp.spice

xadc vdda vddd vssa iref vin vstart clk_in clk rst_ramp_logic comp_logic sialia_ramp
cdone done 0 5f

* logic reset released at 250 ns
vresetn rst_n_source 0 pwl(0 0 250n 0 251n {vddd})
rresetn rst_n_source rst_n 1k

.options gmin=1e-15 reltol=1e-5 method=gear
