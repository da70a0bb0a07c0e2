# Drawn core: one Magic script a block, run from the project's root

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := mirror_array ramp_source bias_gen ramp_cap
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: layout
layout: build/gds/adc_core.gds

# Each script saves its cell and the generators' cells under build/layout and writes
# build/gds/CELL.gds.
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout build/gds
	$(MAGIC) layout/$*.tcl </dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1; }

build/gds/ramp_core.gds: $(DRAWN:%=build/gds/%.gds)

build/gds/adc_core.gds: build/gds/ramp_core.gds build/gds/comparator.gds

# Layout picture for the docs
.PHONY: figures
figures: doc/adc_core_layout.png

doc/adc_core_layout.png: build/gds/adc_core.gds doc/figures/layout_png.py
	klayout -zz -r doc/figures/layout_png.py -rd gds=$< \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp -rd png=$@
