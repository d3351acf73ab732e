# Delta-sigma modulator build

LEAVES := opamp trim sampler dac comparator clockgen
NETLISTS := $(LEAVES:%=build/%.spice)
XSCHEM_HOME := build/xschem_home

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := layout/core.tcl layout/opamp.tcl layout/caparray.tcl layout/trim.tcl

# Python for the tests and benches
# Every recipe finds python3 in the virtual environment first, so the benches that signoff
# starts (python3 -m dsm...) import numpy from it too.
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python3
PYTHON_PACKAGES := numpy pytest
export PATH := $(abspath $(VENV)/bin):$(PATH)

.PHONY: all venv netlists layout picture wiring test modulator signoff crossings loop-samples overload sensitivity logic flow datasheet clean

all: venv netlists layout

# Make the virtual environment
# The system's packages stay visible, so a machine that has numpy only adds pytest.
venv: $(VENV_PYTHON)

$(VENV_PYTHON):
	@mkdir -p build
	python3 -m venv --system-site-packages $(VENV)
	$(VENV_PYTHON) -m pip install --quiet $(PYTHON_PACKAGES)
	$(VENV_PYTHON) -c 'import numpy, pytest'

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

# Draw the core
layout: build/layout/core.gds

build/layout/core.gds: $(LAYOUT_SCRIPTS)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/core.tcl) < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Picture of the drawn core for the README
picture: build/layout/core.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/core_layout.png

# Extracted wiring capacitance of the sensitive nets
wiring: venv netlists layout
	signoff extract signoff/core.toml core
	python3 -m dsm.wiring build/extracted/core.spice sum_p sum_n vb xtrim_vt

test: venv netlists
	python3 -m pytest -q tests

# Whole modulator at the typical corner
modulator: venv netlists layout
	signoff sim signoff/modulator.toml modulator --corner tt

# Calibration logic on the model in Icarus, and through the stock OpenROAD flow
logic: venv
	@mkdir -p build/logic
	python3 -m dsm.logic_bench build/logic

flow: venv
	python3 -m dsm.flow_bench

# Whole sign-off, every configuration in signoff/, the drawn core first
# Each configuration runs even when one before it failed; the target fails if any did.
SIGNOFF_CONFIGS := signoff/core.toml $(filter-out signoff/core.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))

signoff: venv netlists layout
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "-- $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# Crossings of the ranges, outside CI; CASES="name ..." runs some of them
crossings: venv netlists layout
	python3 crossings/run_crossings.py $(CASES)

# Loop rows over mismatch samples, each sample's common-mode node printed, outside CI
LOOP_SAMPLES := 30
loop-samples: venv netlists layout
	signoff sim crossings/crossings.toml loop --corner fast_hot --at temp=-40 --samples $(LOOP_SAMPLES) \
		-j 8 --out build/loop_samples/ff_cold_high_supply
	signoff sim signoff/modulator.toml loop --corner slow_cold,fast_hot --samples $(LOOP_SAMPLES) \
		-j 8 --out build/loop_samples/corners

# Overload to +-0.9 V and recovery at tt, outside CI
overload: venv netlists layout
	signoff sim crossings/overload.toml overload --corner tt -j 1 --out build/overload

# Model sensitivity to each fitted parameter, outside CI
# One target a corner, so that make -j3 sensitivity runs the three model runs side by side.
SENSITIVITY_CORNERS := tt slow_cold fast_hot
sensitivity: $(SENSITIVITY_CORNERS:%=sensitivity-model-%)
	python3 scripts/sensitivity.py $(foreach corner,$(SENSITIVITY_CORNERS),build/sensitivity/$(corner)/spec/model/$(corner)) build/sensitivity/table.md

sensitivity-model-%: venv netlists layout
	signoff sim signoff/modulator.toml model --corner $* --out build/sensitivity/$* -j 1

# Datasheet runs and curves, outside CI; the plots need matplotlib
DATASHEET := build/datasheet
DATASHEET_CORNERS := tt slow_cold fast_hot
DATASHEET_INPUTS := -0.5 -0.25 0 0.25 0.5
DATASHEET_PYTHON ?= python3

# One target a run, so that make -j datasheet runs them side by side; the curves wait for all.
# The model's curves read the tt run of the sensitivity (the same bench at the same corner), so
# that make datasheet sensitivity fits the model at tt once.
DATASHEET_RUNS := $(DATASHEET_CORNERS:%=datasheet-noise-%) $(DATASHEET_CORNERS:%=datasheet-loop-%) \
	datasheet-calibration sensitivity-model-tt $(DATASHEET_INPUTS:%=datasheet-modulator-%)

datasheet: $(DATASHEET_RUNS)
	$(DATASHEET_PYTHON) scripts/datasheet_plots.py --loop $(DATASHEET_CORNERS:%=$(DATASHEET)/loop_%) \
		--calibration $(DATASHEET)/calibration_tt --model build/sensitivity/tt \
		--modulator $(DATASHEET_INPUTS:%=$(DATASHEET)/modulator_tt_xin_%) --out doc

datasheet-noise-%: venv netlists layout
	signoff sim datasheet/runs.toml noise --corner $* --out $(DATASHEET)/noise_$* -j 1

datasheet-loop-%: venv netlists layout
	signoff sim datasheet/runs.toml loop --corner $* --out $(DATASHEET)/loop_$* -j 1

datasheet-calibration: venv netlists layout
	signoff sim datasheet/runs.toml calibration --corner tt --samples 2 --out $(DATASHEET)/calibration_tt -j 1

datasheet-modulator-%: venv netlists layout
	signoff sim datasheet/runs.toml modulator --corner tt --at xin=$* --out $(DATASHEET)/modulator_tt_xin_$* -j 1
