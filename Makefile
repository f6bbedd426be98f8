# ----------------------------------------------------------------------
# Makefile             Build, tests and sign-off of the modulator
# ----------------------------------------------------------------------
PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup decoder logic flow layout picture test signoff sweep perturbed range crossed pending clean

all: decoder

# ---- Set-up ----------------------------------------------------------
setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@for tool in signoff ngspice yosys iverilog vvp; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@touch $@

# ---- Decoder gate netlist --------------------------------------------
decoder: build/decoder/decoder.spice

build/decoder/decoder.spice: rtl/decoder.sv rtl/synth.tcl
	@mkdir -p build/decoder
	yosys -q -l build/decoder/synth.log -c rtl/synth.tcl

# ---- Decoder logic bench ---------------------------------------------
logic:
	rtl/decoder_tb.sh

# ---- Decoder layout through ORFS ------------------------------------
flow: decoder
	$(PYTHON) -m ctdsm.flow

# ---- Quantizer layout ------------------------------------------------
# The script runs in KLayout's Python, which loads the kit's PCells.
layout:
	$(PYTHON_EXE) layout/quantizer.py

# doc/quantizer_layout.png is drawn from the GDS and committed.
picture: layout
	$(PYTHON_EXE) layout/picture.py

# ---- Tests and sign-off ----------------------------------------------
test: setup decoder
	$(PYTHON) -m pytest -q tests

signoff: setup decoder layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

# ---- Studies outside CI -------------------------------------------------
# Each writes build/studies/NAME.txt; the figures are recorded in the
# design notes. JOBS sets the simulations run side by side.
JOBS ?= 4

sweep: setup
	$(PYTHON) -m ctdsm.sweep

perturbed range: setup decoder
	$(PYTHON) -m ctdsm.studies $@ -j $(JOBS)

crossed: setup decoder layout
	$(PYTHON) -m ctdsm.studies $@ -j $(JOBS)

clean:
	rm -rf build
