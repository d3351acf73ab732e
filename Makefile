# Delta-sigma modulator build

LEAVES := opamp trim sampler dac comparator clockgen
NETLISTS := $(LEAVES:%=build/%.spice)
XSCHEM_HOME := build/xschem_home

.PHONY: all netlists schematics test modulator signoff clean

all: netlists

netlists: $(NETLISTS)

# Netlist each leaf
# xschem writes its top cell with commented .subckt lines, so they are restored here.
build/%.spice: xschem/%.sch xschemrc | build
	@mkdir -p $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschemrc -o build --netlist_filename $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.raw.spice > $@
	rm -f build/$*.raw.spice

build:
	mkdir -p build

# Regenerate the schematics that scripts type out
schematics:
	python3 scripts/make_trim_sch.py
	python3 scripts/make_switch_sch.py
	python3 scripts/make_clockgen_sch.py
	python3 scripts/make_comparator_sch.py

test: netlists
	python3 -m pytest -q tests

# Whole modulator at the typical corner
modulator: netlists
	signoff sim signoff/modulator.toml modulator --corner tt

# Whole sign-off
signoff: netlists
	signoff run signoff/modulator.toml

clean:
	rm -rf build
