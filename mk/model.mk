# Full-code linearity of the model, and the datasheet's curves

# Each corner's parameters come from the model bench's folder in a run of the models
# configuration: `make test` leaves them in build/signoff/sialia_ramp/spec.
MODEL_RUN ?= build/signoff/sialia_ramp/spec
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_SOURCES := model/adc_core_model.sv rtl/ramp_ctrl.sv benches/model/model_adc.sv \
  benches/model/model_linearity.sv

.PHONY: linearity curves
linearity: doc/model_linearity.png

build/model/transitions_%.txt: $(MODEL_RUN)/model/%/parameters.txt $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_linearity -o build/model/linearity_$*.vvp \
	  $$(awk '{printf "-Pmodel_linearity.%s=%s ", $$1, $$2}' $<) $(MODEL_SOURCES)
	vvp -n build/model/linearity_$*.vvp > $@.part
	@grep -q '^lsb_v ' $@.part || { tail -3 $@.part; exit 1; }
	mv $@.part $@

# The table of every code, and its worst figures
build/model/linearity_%.txt: build/model/transitions_%.txt meas/model_linearity.tcl
	tclsh meas/model_linearity.tcl $< $@ | tee build/model/linearity_$*.figures

doc/model_linearity.png: $(MODEL_CORNERS:%=build/model/linearity_%.txt) doc/figures/model_linearity.gp
	gnuplot -e "folder='build/model'; output='$@'" doc/figures/model_linearity.gp

# The model's codes at each corner with the comparator's offset at about its 3 sigma
# (comparator_offset), either way, and without it
OFFSETS := -2.5e-3 0 2.5e-3
CONVERSION_SOURCES := model/adc_core_model.sv rtl/ramp_ctrl.sv benches/model/model_adc.sv \
  benches/model/model_conversion.sv

.PHONY: offset_sweep
offset_sweep: $(MODEL_CORNERS:%=build/model/offset_%.txt)
	@cat $^

build/model/offset_%.txt: $(MODEL_RUN)/model/%/parameters.txt $(CONVERSION_SOURCES)
	@mkdir -p $(@D)
	@rm -f $@.part
	@for offset in $(OFFSETS); do \
	  iverilog -g2012 -Wall -s model_conversion -o build/model/offset_$*.vvp \
	    $$(awk '{printf "-Pmodel_conversion.%s=%s ", $$1, $$2}' $<) \
	    -Pmodel_conversion.OFFSET=$$offset $(CONVERSION_SOURCES) || exit 1; \
	  vvp -n build/model/offset_$*.vvp > build/model/offset_$*.log || exit 1; \
	  codes=$$(grep -E '^code_0(125|150|175) = [0-9]+$$' build/model/offset_$*.log | awk '{print $$3}'); \
	  [ $$(echo $$codes | wc -w) -eq 3 ] || { cat build/model/offset_$*.log; exit 1; }; \
	  echo "$* offset $$offset V codes" $$codes >> $@.part; \
	done
	@mv $@.part $@

# Ramp INL and Rout over the ramp at each corner, from the same run
curves: doc/ramp_inl.png doc/rout.png

build/figures/ramp_inl_tt.dat: doc/figures/curves.tcl meas/ramp_inl.tcl
	tclsh doc/figures/curves.tcl $(MODEL_RUN) build/figures

doc/%.png: build/figures/ramp_inl_tt.dat doc/figures/%.gp
	gnuplot -e "folder='build/figures'; output='$@'" doc/figures/$*.gp
