# Conversion logic for co-simulation

LOGIC_BUILD := build/logic
LOGIC_SOURCES := rtl/ramp_ctrl.sv benches/cosim/ramp_ctrl_cosim.sv

.PHONY: logic
logic: $(LOGIC_BUILD)/ramp_ctrl.vvp

$(LOGIC_BUILD)/ramp_ctrl.vvp: $(LOGIC_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s ramp_ctrl_cosim -o $@ $^
