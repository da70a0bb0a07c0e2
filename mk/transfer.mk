# Converter transfer from the comparator's trip times, 0.1 to 0.5 V, beside the model's codes

# The model's parameters come from the model bench's folder of a run, as for `make linearity`.
MODEL_RUN ?= build/signoff/sialia_ramp/spec
TRANSFER_CORNERS := tt ss_cold ff_hot
TRANSFER_SOURCES := model/adc_core_model.sv rtl/ramp_ctrl.sv benches/model/model_adc.sv \
  benches/model/model_transfer.sv
TRANSFER_RUN := build/transfer/signoff
empty :=
comma := ,

.PHONY: transfer
transfer: build/transfer/transfer.txt
	@cat $<

# The three corners in one signoff run, two at a time, each in its own folder of the run
build/transfer/runs.txt: benches/transfer.sp signoff/sialia_ramp.toml meas/transfer.tcl | all layout
	@mkdir -p $(@D)
	signoff sim signoff/sialia_ramp.toml transfer -j 2 --out $(TRANSFER_RUN) \
	  --corner $(subst $(empty) $(empty),$(comma),$(TRANSFER_CORNERS)) > $@.part
	mv $@.part $@

# The model's codes stay beside the tables.
.SECONDARY: $(TRANSFER_CORNERS:%=build/transfer/model_%.txt)

build/transfer/model_%.txt: $(MODEL_RUN)/model/%/parameters.txt $(TRANSFER_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_transfer -o build/transfer/model_$*.vvp \
	  $$(awk '{printf "-Pmodel_transfer.%s=%s ", $$1, $$2}' $<) $(TRANSFER_SOURCES)
	vvp -n build/transfer/model_$*.vvp > $@.part
	mv $@.part $@

build/transfer/transfer_%.txt: build/transfer/runs.txt build/transfer/model_%.txt meas/transfer.tcl
	tclsh meas/transfer.tcl -corner $* -model build/transfer/model_$*.txt \
	  $(TRANSFER_RUN)/spec/transfer/$*/run.log > $@.part
	mv $@.part $@

build/transfer/transfer.txt: $(TRANSFER_CORNERS:%=build/transfer/transfer_%.txt)
	@{ echo "Transistors from $(TRANSFER_RUN), the model's parameters from $(MODEL_RUN)"; \
	  for table in $^; do echo; cat $$table; done; } > $@
