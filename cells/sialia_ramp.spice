* Sialia-Ramp top, hand-written: the analog core and the kit cells at the logic interface

.subckt sialia_ramp vdda vddd vssa iref vin vstart clk_in clk rst_ramp_logic comp_logic
xcore vdda vssa iref vin vstart rst_ramp comp adc_core

* Clock buffer
* buf_4 turns the bench's 1 ns edges into 0.17 ns ones (10 to 90%) on the 85 fF of the logic's clock pins.
xclock_buffer clk clk_in vddd vssa sg13g2_buf_4

* Reset switch driver
* buf_1 is ample for the switch's 20 fF gate, with edges under 0.1 ns.
xramp_reset_driver rst_ramp rst_ramp_logic vddd vssa sg13g2_buf_1

* Comparator into the logic
* buf_1 has the smallest input of the kit's buffers, 2.3 fF on the comparator's output inverter,
* and its two stages sharpen that inverter's slow edge before the logic samples it.
xcomp_buffer comp_logic comp vddd vssa sg13g2_buf_1
.ends sialia_ramp
