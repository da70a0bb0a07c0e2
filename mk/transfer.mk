# Converter transfer from the comparator's trip times, 0.1 to 0.5 V, beside the model's codes

# The transistors' runs and the model's parameters both come from the spec folder of one
# signoff run, which holds the transfer and model benches at every corner, as for
# `make linearity`.
MODEL_RUN ?= build/signoff/sialia_ramp/spec
TRANSFER_CORNERS := tt ss_cold ff_hot
TRANSFER_SOURCES := model/adc_core_model.sv rtl/ramp_ctrl.sv benches/model/model_adc.sv \
  benches/model/model_transfer.sv

.PHONY: transfer
transfer: build/transfer/transfer.txt
	@cat $<

# The model's codes stay beside the tables.
.SECONDARY: $(TRANSFER_CORNERS:%=build/transfer/model_%.txt)

build/transfer/model_%.txt: $(MODEL_RUN)/model/%/parameters.txt $(TRANSFER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_transfer -o build/transfer/model_$*.vvp \
	  $$(awk '{printf "-Pmodel_transfer.%s=%s ", $$1, $$2}' $<) $(TRANSFER_SOURCES)
	vvp -n build/transfer/model_$*.vvp > $@.part
	mv $@.part $@

build/transfer/transfer_%.txt: $(MODEL_RUN)/transfer/%/run.log build/transfer/model_%.txt meas/transfer.tcl
	@mkdir -p $(@D)
	tclsh meas/transfer.tcl -corner $* -model build/transfer/model_$*.txt $< > $@.part
	mv $@.part $@

build/transfer/transfer.txt: $(TRANSFER_CORNERS:%=build/transfer/transfer_%.txt)
	@{ echo "Transistors and the model's parameters from $(MODEL_RUN)"; \
	  for table in $^; do echo; cat $$table; done; } > $@
