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

# keep them out of the tools' environment, where TEMP names a folder for temporary files
unexport CORNER VDD TEMP BAND AMP VCTRL TEMPS

.PHONY: all build netlists tank rtl sim unit test clean
all: build
build: netlists tank rtl

netlists: $(NETLISTS)

# xschem writes the top cell as a .subckt so that the hand-written levels above can include it
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1; }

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
	$(PYTHON) -m lovat.sim --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) --band $(BAND) --amp $(AMP) --vctrl $(VCTRL)

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the README's test command: short tests, then every configuration whole
test: build unit
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== passives at every corner (no row; R10, R13)"; signoff sim signoff/vco.toml passives | grep '^passives'
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
