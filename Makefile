# Sialia-Ramp build

# The machine's default PDK is another kit, so this one is fixed here.
PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

LEAVES := mirror_array ramp_source bias_gen ramp_cap comparator ramp_buffer
NETLISTS := $(LEAVES:%=build/cells/%.spice)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

all: netlists logic

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, so give it one.
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

clean:
	rm -rf build

.PHONY: all netlists clean

-include mk/*.mk

# Tests and sign-off
# Our own measurement of LU.b and the wide-metal spacing runs on the drawn core as well as in
# its cases, since the kit's deck judges LU.b by whole shapes.
PYTHON_EXE ?= /opt/eda/bin/python3

test: all layout
	tclsh tests/all.tcl
	$(PYTHON_EXE) meas/layout_rules.py build/gds/ramp_core.gds
	$(PYTHON_EXE) meas/layout_rules.py build/gds/comparator.gds
	$(PYTHON_EXE) meas/layout_rules.py build/gds/adc_core.gds
	signoff run signoff/ramp_core.toml
	signoff run signoff/adc_core.toml
	signoff run signoff/sialia_ramp.toml

# Each bench alone at the typical corner
CORE_BENCHES := rst_coupling
BENCHES := rout rout_formula node_rout ramp_inl mirror comparator_delay comparator_offset noise \
  handover startup conversion power model logic_bench logic_reset flow buffer_loop buffer_offset \
  logic_bench_cp logic_reset_cp flow_cp startup_cp cp_ramp cp_spread cp_equal

$(BENCHES): all layout
	signoff sim signoff/sialia_ramp.toml $@ --corner tt

$(CORE_BENCHES): all layout
	signoff sim signoff/ramp_core.toml $@ --corner tt

.PHONY: test $(BENCHES) $(CORE_BENCHES)
