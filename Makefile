# raiment-cdc build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAF_CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAF_CELLS))

.PHONY: all setup netlists logic convert crossings test clean

SPAN ?= 0.5

RTL := rtl/cdc_ctrl.sv rtl/cdc_decim.sv rtl/cdc_logic.sv

all: netlists logic

netlists: $(NETLISTS)

logic: build/logic/cdc_logic.vvp build/logic/cdc_ctrl.vvp build/logic/cdc_logic.spice

# xschem exits 1 with no netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; cat $@.log; exit 1; }

# LOGIC
build/logic/cdc_logic.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cdc_logic -o $@ $^

build/logic/cdc_ctrl.vvp: rtl/cdc_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s cdc_ctrl -o $@ $<

build/logic/cdc_logic.spice build/logic/cdc_logic_gates.v &: $(RTL) scripts/synth_logic.tcl
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -c scripts/synth_logic.tcl

# PYTHON PACKAGES
setup: build/.setup

build/.setup:
	@mkdir -p $(@D)
	python3 -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib
	@touch $@

# ONE CONVERSION
convert: setup netlists logic
	signoff sim signoff/cdc.toml conversion --corner typical --at span=$(SPAN) --at vdd=1.2 -j 1 --out build/convert

# CORNER CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the specification's ranges
JOBS ?= 2

crossings: setup netlists logic
	python3 scripts/crossings.py --jobs $(JOBS)

# TESTS AND SIGN-OFF
test: setup netlists logic
	python3 -m pytest -q tests
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
