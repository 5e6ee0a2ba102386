# Receive TIA

CORNER ?= tt
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIG := signoff/tia.toml
BENCHES := prbs ac noise compression dc startup loop
BLOCKS := block_core block_bias block_startup block_ref block_buffer block_slew block_noise_breakdown
# Block benches that run on the extracted core; the others read the core's devices by name
BLOCKS_EXTRACTED := block_core block_bias block_startup block_ref block_buffer
CROSSINGS := benches/crossings.toml
CORNERS_ALL = $(shell $(PYTHON) scripts/crossings_table.py --list-corners)

.PHONY: eye test signoff pending blocks crossings layout plots prbs-stimulus setup $(BENCHES)

# Run the PRBS7 eye at one corner and draw it
eye: layout
	signoff sim $(CONFIG) prbs --corner $(CORNER)
	$(PYTHON) scripts/plot.py eye build/signoff/tia.sim.prbs/spec/prbs build/plots/eye_$(CORNER).png

# Draw the core
layout:
	$(KLAYOUT_PYTHON) layout/tia_core.py

# Install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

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
crossings: layout
	signoff sim $(CROSSINGS) $(BENCHES) $(BLOCKS) --corner $(CORNERS_ALL) --samples 0 --schematic --out build/crossings/schematic
	signoff sim $(CROSSINGS) $(BENCHES) $(BLOCKS_EXTRACTED) --corner $(CORNERS_ALL) --samples 0 --out build/crossings/extracted
	$(PYTHON) scripts/crossings_table.py schematic=build/crossings/schematic extracted=build/crossings/extracted

# Redraw the committed plots at tt
plots: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/tia_core.gds doc/plots/tia_core_layout.png
	signoff sim $(CONFIG) prbs --corner tt
	$(PYTHON) scripts/plot.py eye build/signoff/tia.sim.prbs/spec/prbs doc/plots/eye_tt.png
	signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) scripts/plot.py response build/signoff/tia.sim.ac/spec/ac doc/plots/zt_tt.png

# Regenerate the PRBS7 photocurrent source
prbs-stimulus:
	$(PYTHON) -m measure.prbs > benches/prbs7.inc
