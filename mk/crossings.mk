# Crossings of the ranges, outside CI: each block's shortest bench and one conversion

CROSSING_CORNERS := ss_cold_bcs ff_hot_wcs ff_hot_low ss_cold_high
CROSSING_BENCHES := rout node_rout mirror comparator_delay comparator_offset ramp_inl conversion

.PHONY: crossings
crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)
	@cat $^

# One bench's corners run one after another, since they share the bench's run folder.
# Mismatch is left out here (--samples 0), as the crossings judge the nominal circuit.
build/crossings/%.txt: all
	@mkdir -p $(@D)
	@rm -f $@.partial
	@for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner --samples 0 >> $@.partial 2>&1 || \
	    echo "$* at $$corner: signoff sim exited non-zero, for a missed row or a failed run" >> $@.partial; \
	done
	@mv $@.partial $@
