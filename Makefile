# Receive TIA

CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3
SETUP := $(VENV)/installed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
# Take the machine's Python before PATH changes, to create the environment with
HOST_PYTHON := $(or $(shell command -v python3),python3)
# Put the environment first on PATH, so signoff's post-scripts and command benches get it
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# Give the tools a home folder they can write when the caller has none
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
endif
# Every leaf with a layout script is drawn, then the macro that places them
MACRO := tia_open tia
LEAVES := $(filter-out $(MACRO),$(sort $(basename $(notdir $(wildcard layout/tia_*.py)))))
DRAWN := $(LEAVES) $(MACRO)
MAGIC_RC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/tia.toml
BENCHES := prbs ac noise compression dc startup loop powerdown wakeup
BLOCKS := block_core block_bias block_startup block_ref block_buffer block_slew block_noise_breakdown
# Block benches that run on the extracted core; the others read the core's devices by name
BLOCKS_EXTRACTED := block_core block_bias block_startup block_ref block_buffer
CROSSINGS := benches/crossings.toml
MODES := benches/modes.toml
CHARACTERISE := benches/characterise.toml
CHARACTERISE_RUNS := build/characterise
DATASHEET_RUNS := build/plots/runs
SWEEPS := benches/sweeps.toml
SWEEP_RUNS := build/sweeps
SWEEP_SUPPLY := 1.62,1.71,1.8,1.89,1.98
SWEEP_TEMPERATURE := -40,0,27,85,125
LOCKED_CORNERS = $(shell $(PYTHON) scripts/crossings_table.py --config $(CONFIG) --list-corners)
CORNERS_ALL = $(shell $(PYTHON) scripts/crossings_table.py --list-corners)

.PHONY: eye test signoff pending blocks crossings modes characterise layout lef klayout-python plots datasheet-plots pole-zero sweeps prbs-stimulus setup $(BENCHES)

# Run the PRBS7 eye at one corner and draw it
eye: layout
	signoff sim $(CONFIG) prbs --corner $(CORNER)
	$(PYTHON) scripts/plot.py eye build/signoff/tia.sim.prbs/spec/prbs build/plots/eye_$(CORNER).png

# Draw every leaf, then the macro
layout:
	for cell in $(DRAWN); do $(KLAYOUT_PYTHON) layout/$$cell.py || exit 1; done

# Write the macro's abstract from its drawing with Magic
lef:
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGIC_RC) scripts/lef.tcl </dev/null

# Print the Python that has the klayout module
klayout-python:
	@echo $(KLAYOUT_PYTHON)

# Install the Python packages the project imports into build/venv
setup: $(SETUP)

# Reinstall only when requirements.txt changes
$(SETUP): requirements.txt
	@echo "setup: installing requirements.txt into $(VENV)"
	test -x $(VENV)/bin/pip || $(HOST_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Give every target that runs Python the environment
eye test signoff $(BENCHES) blocks crossings modes characterise plots datasheet-plots pole-zero sweeps \
    prbs-stimulus: $(SETUP)

# Test the measurement code
test:
	$(PYTHON) -m pytest -q tests

# Sign off every row at every corner
signoff:
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

pending:
	@cat signoff/pending

# Run one bench at one corner
$(BENCHES): layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Run the block benches at one corner, on the schematic
blocks:
	signoff sim $(CROSSINGS) $(BLOCKS) --corner $(CORNER) --schematic --out build/blocks

# Run every bench at the locked corners and the crossings, then tabulate
# A run that gives no figure exits non-zero; the table marks its entry failed, so go on to it.
crossings: layout
	-signoff sim $(CROSSINGS) $(BENCHES) $(BLOCKS) --corner $(CORNERS_ALL) --samples 0 --schematic --out build/crossings/schematic
	-signoff sim $(CROSSINGS) $(BENCHES) $(BLOCKS_EXTRACTED) --corner $(CORNERS_ALL) --samples 0 --out build/crossings/extracted
	$(PYTHON) scripts/crossings_table.py schematic=build/crossings/schematic extracted=build/crossings/extracted

# Run the PRBS7 stream through a power-down at the locked corners
modes: layout
	signoff sim $(MODES) prbs_toggle --corner $(LOCKED_CORNERS) --samples 0 --out build/modes -j 5

# Run supply rejection and overload at the locked corners, then tabulate them
characterise: layout
	signoff sim $(CHARACTERISE) supply overload overload_burst --corner $(LOCKED_CORNERS) --samples 0 --out $(CHARACTERISE_RUNS) -j 2
	$(PYTHON) scripts/characterise_table.py $(CHARACTERISE_RUNS)

# Redraw the committed plots at tt
plots: layout
	for cell in $(LEAVES) tia; do $(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done
	signoff sim $(CONFIG) prbs --corner tt
	$(PYTHON) scripts/plot.py eye build/signoff/tia.sim.prbs/spec/prbs doc/plots/eye_tt.png
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot.py response build/signoff/tia.sim.ac/spec/ac doc/plots/zt_tt.png

# Run the datasheet benches at the locked corners on the extracted core and draw them
datasheet-plots: layout
	signoff sim $(CONFIG) ac noise loop prbs --corner $(LOCKED_CORNERS) --samples 0 --out $(DATASHEET_RUNS) -j 3
	$(PYTHON) scripts/datasheet_plots.py --config $(CONFIG) --out doc/plots $(DATASHEET_RUNS)

# Tabulate the model's poles and zeros at tt against ngspice .pz
# signoff sim exits non-zero while the pz row is missed; the table records why.
pole-zero: layout
	-signoff sim $(CONFIG) model --corner tt --samples 0 --out build/pole_zero
	$(PYTHON) scripts/pole_zero_table.py build/pole_zero/spec/model/tt doc/pole_zero.rst doc/plots/pole_zero_map.png

# Sweep the model over photodiode, supply and temperature at each locked corner, with spot checks
sweeps: layout
	signoff sim $(SWEEPS) model_sweep --corner $(LOCKED_CORNERS) --at vdd=$(SWEEP_SUPPLY) --samples 0 --out $(SWEEP_RUNS)/supply -j 4
	signoff sim $(SWEEPS) model_sweep --corner tt,ss_hot,ff_hot --at temp=$(SWEEP_TEMPERATURE) --samples 0 --out $(SWEEP_RUNS)/temperature -j 4
	signoff sim $(SWEEPS) model_spot --corner tt,ss_hot,ff_cold --at cpd=50f,500f --samples 0 --out $(SWEEP_RUNS)/spot_photodiode -j 4
	signoff sim $(SWEEPS) model_spot --corner tt --at vdd=1.62,1.98 --samples 0 --out $(SWEEP_RUNS)/spot_supply -j 2
	signoff sim $(SWEEPS) model_spot --corner tt --at temp=-40,125 --samples 0 --out $(SWEEP_RUNS)/spot_temperature -j 2
	$(PYTHON) scripts/sweep_table.py $(SWEEP_RUNS) doc/sweeps.rst doc/plots/sweep_photodiode.png doc/plots/sweep_conditions.png

# Regenerate the PRBS7 photocurrent sources
prbs-stimulus:
	$(PYTHON) -m measure.prbs > benches/prbs7.inc
	$(PYTHON) -m measure.prbs --repeats 16 > benches/prbs7_long.inc
