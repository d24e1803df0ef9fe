# raiment-cdc build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAF_CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAF_CELLS))

.PHONY: all setup netlists logic convert readings-schematic crossings mismatch review-cases review-charge logic-power-check test clean

SPAN ?= 0.5
comma := ,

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
convert: setup netlists logic layout
	signoff sim signoff/cdc.toml conversion --corner typical --at span=$(SPAN) --at vdd=1.2 -j 1 --out build/convert

# READINGS ON THE SCHEMATIC
# The reading rows at every corner and its own supply, integrator 1 from its schematic: nine
# conversions
READINGS_CORNERS := typical:1.2 slow:1.08 fast:1.32
READINGS_JOBS ?= 3

readings-schematic: setup netlists logic layout
	status=0; for corner in $(READINGS_CORNERS); do \
	    signoff sim signoff/cdc.toml conversion --corner $${corner%:*} --at vdd=$${corner#*:} \
	        --at span=0,0.5,1 --schematic -j $(READINGS_JOBS) \
	        --out build/readings-schematic/$${corner%:*} || status=1; \
	done; exit $$status

# CORNER CROSSINGS
# Outside CI: each block's shortest bench at the crossings of the specification's ranges
JOBS ?= 2

crossings: setup netlists logic layout
	python3 scripts/crossings.py --jobs $(JOBS)

# MISMATCH
# Outside CI: the comparator's offset over 40 samples, and the conversion on 8 mismatch samples
# at slow, spans 0 and 1
mismatch: setup netlists logic layout
	signoff sim signoff/cdc.toml comparator_offset --corner slow --samples 40 -j $(JOBS) --out build/mismatch/comparator
	signoff sim signoff/cdc.toml conversion --corner slow --samples 8 --at span=0,1 --at vdd=1.08 -j $(JOBS) --out build/mismatch/conversion

# REVIEW CASES
# Outside CI: two back-to-back frames (R1), twice the sensor resistance (R8) and 20 fF more at
# SENSE (R9), each against the plain conversion at typical
REVIEW_CASES := plain:span=1 frames:span=0.5,frames=2 rsense:span=1,rsense=2k cextra:span=1,cextra=20f

review-cases: $(foreach case,$(REVIEW_CASES),review-$(word 1,$(subst :, ,$(case))))

review-%: setup netlists logic layout
	signoff sim signoff/cdc.toml conversion --corner typical --at vdd=1.2 \
	    $(foreach setting,$(subst $(comma), ,$(word 2,$(subst :, ,$(filter $*:%,$(REVIEW_CASES))))),--at $(setting)) \
	    -j 1 --out build/review/$*

# The charge per cycle of integrator 1 at span 1 with the sensor's series resistance at 1 and
# 2 kOhm (R8), from the bench of the error budget, at typical and slow
RSENSE_CASES := 1k 2k
CHARGE_CORNERS := typical slow

review-charge: setup netlists logic layout
	status=0; for corner in $(CHARGE_CORNERS); do for rsense in $(RSENSE_CASES); do \
	    signoff sim sweeps/charge.toml int1_charge --corner $$corner --at span=1 --at rsense=$$rsense \
	        -j 1 --out build/review/charge_$${corner}_$$rsense || status=1; \
	done; done; exit $$status

# LOGIC POWER CROSS-CHECK
# Outside CI: the logic power from cell energies against the logic deck on transistors, over
# the enable wait and the first DECK_CYCLES cycles of the frame
DECK_CYCLES ?= 8

logic-power-check: setup netlists logic layout
	signoff sim signoff/cdc.toml power --corner typical --at deck_cycles=$(DECK_CYCLES) -j 1 \
	    --out build/logic-power-check

# TESTS AND SIGN-OFF
test: setup netlists logic
	python3 -m pytest -q tests
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# LAYOUT
# The schematic that LVS compares is the block without its estimated wire loads.
INT1_CELLS := cdc_opamp1 cdc_tg cdc_offset_array cdc_ref_array
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png sheet-png

layout: build/layout/cdc_int1.gds build/layout/cdc_int1.spice

build/layout/cdc_int1.gds: layout/cdc_int1.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >magic.log 2>&1
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

build/layout/cdc_int1.spice: spice/cdc_int1.sp spice/cdc_int1_net.sp $(INT1_CELLS:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	sed 's/;.*//' $^ | awk 'tolower($$4) != "cparasitic"' >$@

# the sign-off of cdc_int1 reads the layout and its schematic
test: layout

# The picture in doc/ is generated, and committed with this rule.
layout-png: build/layout/cdc_int1.gds
	klayout -zz -rd gds=$< -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sg13g2.lyp \
	    -rd png=doc/cdc_int1_layout.png -rd width=1000 -r layout/picture.py

# The picture of op-amp 1's sheet in doc/ is generated, and committed with this rule. It needs
# rsvg-convert (Debian's librsvg2-bin) and ImageMagick.
sheet-png: xschem/cdc_opamp1.sch
	@mkdir -p build/sheet $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -q -x --svg --plotfile $(abspath build/sheet/cdc_opamp1.svg) $<
	rsvg-convert -w 1600 -b black build/sheet/cdc_opamp1.svg -o build/sheet/cdc_opamp1.png
	magick build/sheet/cdc_opamp1.png -trim +repage -bordercolor black -border 20 doc/cdc_opamp1.png
