# lovat-tank: build, simulate and check
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BLOCKS := core bank detector buffer divider
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
TEMPS ?= 0 27 85
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# make sim settings
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
BAND ?= 16
AMP ?= 8
VCTRL ?= 0.9
# make trim: the tester's temperature, at which the procedure trims on the model
TEST_TEMP ?= 27
# resistor and capacitor corner (typical, high, low); empty follows CORNER: high at ss, low at ff
RC ?=
# tank_core as drawn and extracted (drawn) or as its schematic (schematic)
VIEW ?= drawn

# keep them out of the tools' environment, where TEMP names a folder for temporary files
unexport CORNER VDD TEMP BAND AMP VCTRL RC VIEW TEMPS TEST_TEMP

.PHONY: all build netlists tank rtl sim trim counter_reset counter_flow unit test bands crossings datasheet clean
all: build
build: netlists tank rtl layout

netlists: $(NETLISTS) build/tank_core.spice

# xschem writes the top cell as a .subckt so that the hand-written levels above can include it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

# tank_core over its two leaf blocks, the schematic that the drawn core is held to
build/tank_core.spice: build/xschem/core.spice build/xschem/bank.spice spice/tank_core.spice
	{ echo "* tank_core with core and bank: written by make from the netlists below; do not edit"; cat $^; } > $@

# the coil, checked against the top level that instantiates it
tank: build/xschem/core.spice
	$(PYTHON) tank/write_coil.py --netlist spice/vco.spice spice/tank_core.spice build/xschem/core.spice \
	  --temps "$(TEMPS)" --out build/tank/coil.spice

rtl: build/rtl/counter.vvp

build/rtl/counter.vvp: rtl/counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# the whole VCO from EN, counted by the counter RTL
sim: build
	$(PYTHON) -m lovat.sim --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --band $(BAND) --amp $(AMP) --vctrl $(VCTRL) --view $(VIEW) $(if $(RC),--rc $(RC))

# the counter's reset with CK_DIV stopped and TEST_EN low from time 0, in Icarus
COUNTER_RESET_DIR = $(or $(SIGNOFF_DIR),build/counter_reset)
counter_reset:
	@mkdir -p $(COUNTER_RESET_DIR)
	@iverilog -g2012 -Wall -o $(COUNTER_RESET_DIR)/counter_reset.vvp benches/counter_reset.sv rtl/counter.sv
	@vvp -n $(COUNTER_RESET_DIR)/counter_reset.vvp >$(COUNTER_RESET_DIR)/counter_reset.log; status=$$?; \
	  cat $(COUNTER_RESET_DIR)/counter_reset.log; test $$status -eq 0
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' $(COUNTER_RESET_DIR)/counter_reset.log || \
	  { echo "counter_reset: no unknown_outputs line in $(COUNTER_RESET_DIR)/counter_reset.log" >&2; exit 1; }

# the counter through the kit's stock OpenROAD flow at slow and fast, in build/counter_flow (or $SIGNOFF_DIR)
counter_flow:
	$(PYTHON) -m lovat.counter_flow

# the tester's procedure at TEST_TEMP on the model of one corner (block simulations, then cocotb with Icarus), then
# the transistors at TEMP with the chosen codes
trim: build
	$(PYTHON) -m lovat.trim --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --test-temp $(TEST_TEMP) $(if $(RC),--rc $(RC))

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the README's test command: short tests, then every configuration whole
test: build unit
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== passives at every corner (no row; R10, R13)"; signoff sim signoff/vco.toml passives | grep '^passives'
	@echo "== signoff/pending"; cat signoff/pending

# tank_core drawn by the kit's generators, Magic in batch; the script writes only build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout_png
layout: build/layout/tank_core.gds build/layout/tank_core.pex.spice

build/layout/tank_core.gds: layout/tank_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tank_core.tcl </dev/null >build/layout/tank_core.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see build/layout/tank_core.log)"; exit 1; }

# the netlist that the benches simulate: Magic's extraction, finger by finger, then reduced (parallel devices
# joined, couplings under 1 fF moved to ground)
build/layout/tank_core.pex.spice: build/layout/tank_core.gds layout/extract.tcl lovat/reduce_extracted.py
	@rm -f $@ build/layout/tank_core.fingers.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/extract.log 2>&1
	@grep -q '^\.subckt tank_core OUTP ' build/layout/tank_core.fingers.spice || { echo "magic wrote no .subckt tank_core with its ports (see build/layout/extract.log)"; exit 1; }
	$(PYTHON) -m lovat.reduce_extracted build/layout/tank_core.fingers.spice $@

# the layout's picture for the documents, from the built GDS
layout_png: build/layout/tank_core.gds
	klayout -zz -r doc/tank_core_layout.py

# outside CI: every band at three corners, and each bench at the five crossings; both write their table in doc/
CROSSINGS := ss_hot,ff_hot_low_supply,ff_cold,ss_cold_cap_low,ff_hot_cap_high
JOBS ?= 3
RUN ?= make $@ on $(shell git describe --always --dirty 2>/dev/null || echo 'a tree without git history'), $(shell date -u +%F)

bands: build
	signoff sim -j $(JOBS) crossings/vco.toml bands --corner ff_hot,ss_cold,ss_hot --out build/bands | tee build/bands.log
	$(PYTHON) -m lovat.bands table build/bands doc/bands.rst "$(RUN)"

crossings: build
	signoff sim -j $(JOBS) crossings/vco.toml trimmed chain detector detector_loop detector_entry buffer_startup divider_speed \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log
	$(PYTHON) -m lovat.crossings build/crossings doc/crossings.rst "$(RUN)"

# the datasheet and its plots from the whole signoff run that make test left in build/signoff
datasheet:
	$(PYTHON) -m lovat.datasheet build/signoff/vco/spec "$(RUN)" build/signoff/tank_core/spec

clean:
	rm -rf build
