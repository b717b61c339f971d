# NOWLIP build, simulation and sign-off

SHELL := /bin/bash
CONFIG := signoff/nowlip.toml
LIMITS := signoff/nowlip.limits.toml
BUILD := build
CORNER ?= tt
TEMP ?=
VDD ?=

# Python environment
# Benches, tests and scripts run on the packages of requirements.txt in a virtual environment
# of the project's own, which sign-off's commands reach through PATH.
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python3
PYTHON_EXE ?= python3
WITH_VENV := PATH="$(abspath $(VENV))/bin:$$PATH"
TESTS ?= tests

CORNERS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(LIMITS) | head -n 3)
AT := $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD) --at vddd=$(VDD))

.PHONY: all venv cosim tables sim corner crossings test signoff logic-bench reset-test layout layout-plot extract model longruns datasheet clean

all: venv cosim

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV) || { echo "make: python3 -m venv failed; install python3-venv" >&2; exit 1; }
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/installed

# Logic in d_cosim
# vlnggen names the library after its first Verilog file and works in the current folder.
$(BUILD)/cosim/tune_sar_cosim.so: rtl/tune_sar_cosim.v rtl/tune_sar.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen ../../rtl/tune_sar_cosim.v ../../rtl/tune_sar.sv > vlnggen.log 2>&1 \
	  || { tail -n 30 vlnggen.log; exit 1; }
	test -s $@

cosim: $(BUILD)/cosim/tune_sar_cosim.so

tables: venv
	$(PYTHON) scripts/tables.py

# Whole circuit at one corner
sim: corner venv cosim extract
	$(WITH_VENV) signoff sim $(CONFIG) whole --corner $(CORNER) $(AT)

# The whole bench at the crossings of the specification's ranges, side by side, outside CI
crossings: venv cosim
	$(PYTHON) scripts/crossings.py

corner:
	@if ! grep -qx "$(CORNER)" <<< "$$(printf '%s\n' $(CORNERS))"; then \
	  echo "make: unknown corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2; fi

# RTL benches, run by sign-off as command benches
$(BUILD)/logic/tb: rtl/tune_sar.sv tests/logic/tb_tune_sar.sv
	rm -rf $(BUILD)/logic && mkdir -p $(BUILD)/logic
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-PROCASSINIT --Mdir $(BUILD)/logic -o tb \
	  --top-module tb_tune_sar rtl/tune_sar.sv tests/logic/tb_tune_sar.sv > $(BUILD)/logic/build.log 2>&1 \
	  || { tail -n 30 $(BUILD)/logic/build.log; exit 1; }

logic-bench: $(BUILD)/logic/tb
	$(BUILD)/logic/tb

$(BUILD)/reset/reset: rtl/tune_sar.sv tests/logic/tb_reset.sv
	mkdir -p $(BUILD)/reset
	iverilog -g2012 -o $@ rtl/tune_sar.sv tests/logic/tb_reset.sv

reset-test: $(BUILD)/reset/reset
	vvp -n $(BUILD)/reset/reset

test: venv
	$(PYTHON) -m pytest -q $(TESTS)

signoff: venv cosim extract
	$(WITH_VENV) signoff run $(CONFIG)

# One biquad in gdstk, then its netlist as sign-off extracts it, with the fingers of each
# device merged back into one multi-finger device (layout/merge_fingers.py says why)
layout: venv
	$(PYTHON) layout/biquad.py --out $(BUILD)/gds/biquad.gds

# The datasheet's layout picture, rendered by KLayout's Python
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/gds/biquad.gds doc/plots/biquad_layout.png

# The kit's standard cells that the circuits use, each extracted from the kit's own cell layout,
# for whole and the benches built on it (benches/whole.py)
KIT_CELLS := $(sort $(shell grep -oh 'sky130_fd_sc_hd__[a-z0-9_]*' circuits/*.spice))

extract: layout
	$(WITH_VENV) signoff extract -D extracted= signoff/biquad.toml biquad
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/biquad.spice $(BUILD)/extracted/biquad_nf.spice
	$(WITH_VENV) signoff extract $(CONFIG) $(KIT_CELLS)

# The model fitted to block runs at one corner, against the transistors there; the fitted model
# is kept in build/model/CORNER.json for make longruns
model: corner venv cosim extract
	$(WITH_VENV) signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(BUILD)/signoff/model-$(CORNER)
	mkdir -p $(BUILD)/model
	cp $(BUILD)/signoff/model-$(CORNER)/spec/model/$(CORNER)/model.json $(BUILD)/model/$(CORNER).json

# The datasheet's curves, from the sign-off run in build/signoff/nowlip (make signoff) and the
# linearity and drift benches at tt
datasheet: venv cosim extract
	test -f $(BUILD)/signoff/nowlip/spec/values.csv || { echo "make datasheet: run make signoff first" >&2; exit 1; }
	$(WITH_VENV) signoff sim $(CONFIG) linearity --corner tt --samples 0 --out $(BUILD)/signoff/linearity
	$(WITH_VENV) signoff sim $(CONFIG) drift --corner tt --at temp=-20,27,85 --samples 0 --out $(BUILD)/signoff/drift
	$(PYTHON) scripts/plots.py $(BUILD)/signoff/nowlip/spec $(BUILD)/signoff/linearity/spec/linearity/tt

# Records too long for CI, on the model fitted at each corner (doc/longruns.rst)
longruns: venv
	@for corner in $(CORNERS); do test -f $(BUILD)/model/$$corner.json || $(MAKE) --no-print-directory model CORNER=$$corner || exit 1; done
	$(PYTHON) scripts/longruns.py $(addprefix $(BUILD)/model/,$(addsuffix .json,$(CORNERS)))

clean:
	rm -rf $(BUILD)
