# ============================================================================
# Makefile   Godquar simulation, tests and sign-off
# ============================================================================
CORNER     ?= tt
TEMP       ?= 27
VDD        ?= 1.8
RANGE      ?= lo
SEED       ?= 7
SAMPLES    ?= 30
PYTHON_EXE ?= /opt/eda/bin/python
JOBS       ?= $(shell nproc)

CONFIG    := signoff/godquar.toml
CROSSINGS := signoff/godquar_crossings.toml
CORE      := signoff/godquar_core.toml
SIM       := sim/godquar_sim.toml
OSDI      := build/model/godquar.osdi

# ---- process corner to signoff corner ---------------------------------------
corner_tt                         := tt
corner_ss                         := slow_cold
corner_ff                         := fast_hot
corner_slow_cold_high_vdd         := slow_cold_high_vdd
corner_fast_hot_low_vdd           := fast_hot_low_vdd
corner_slow_cold_low_rc           := slow_cold_low_rc
corner_fast_hot_high_rc           := fast_hot_high_rc
corner_fast_cold_low_vdd_high_rc  := fast_cold_low_vdd_high_rc
corner_sf_cold_low_vdd            := sf_cold_low_vdd
corner_fs_hot_high_vdd            := fs_hot_high_vdd
range_lo                          := 0
range_hi                          := 1

.PHONY: condition sim mc test layout extract pex-sim corners model datasheet

# ---- Python environment --------------------------------------------------------
# Every Python step, the testbenches' measurement scripts among them, runs from
# .venv, which the first target that needs it builds from requirements.txt.
VENV        := .venv
PYTHON      := $(VENV)/bin/python
BASE_PYTHON := $(shell command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

$(VENV)/installed: requirements.txt
	test -n "$(BASE_PYTHON)" || { echo "make: no python3 to build $(VENV) from" >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# The configuration of make sim holds no rows, so it fails only on a failed run.
# make sim takes every block from its schematic, make pex-sim the core from its
# extraction.
CONDITION = --corner $(corner_$(CORNER)) -j $(JOBS) --at vdd=$(VDD) --at temp=$(TEMP) --at hi=$(range_$(RANGE))

condition:
	@test -n "$(corner_$(CORNER))" || { echo "make: CORNER is tt, ss, ff or a crossing corner of $(SIM)" >&2; exit 2; }
	@test -n "$(range_$(RANGE))" || { echo "make: RANGE is lo or hi" >&2; exit 2; }

sim: condition $(OSDI) $(VENV)/installed
	signoff sim $(SIM) demod dcgrid bandwidth $(CONDITION) --schematic --out build/sim

pex-sim: condition layout $(OSDI) $(VENV)/installed
	signoff sim $(SIM) demod dcgrid bandwidth $(CONDITION) --out build/pex-sim

# The mismatch testbench at tt for SAMPLES samples drawn from SEED, with the core
# from its extraction, then each sample's figures and their spread.
mc: layout $(OSDI) $(VENV)/installed
	signoff sim $(SIM) mismatch --corner tt --samples $(SAMPLES) --seed $(SEED) --out build/mc/$(SEED) -j $(JOBS)
	$(PYTHON) -m measure.samples build/mc/$(SEED)/spec/mismatch --samples $(SAMPLES)

test: layout $(OSDI) $(VENV)/installed
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending"
	@cat signoff/pending
	status=0; for config in $(CORE) $(CONFIG) $(CROSSINGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# Corner tables of the last make test, for doc/corners.rst.
corners: $(VENV)/installed
	$(PYTHON) doc/corner_table.py build/signoff/godquar/spec "signoff run $(CONFIG)" \
	    build/signoff/godquar_crossings/spec "signoff run $(CROSSINGS)" > doc/corners.rst

# ---- core layout -------------------------------------------------------------
# The layout scripts need the klayout module, which PYTHON_EXE has.
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/godquar_core.py build/gds/godquar_core.gds
	$(PYTHON_EXE) doc/plot_layout.py build/gds/godquar_core.gds doc/godquar_core_layout.png

extract: layout
	signoff extract signoff/godquar_core.toml godquar_core

# ---- Verilog-A model ----------------------------------------------------------
# The model bench fits the model to the transistors at one condition, with the
# core from its extraction, and prints the figures and the fitted card.
$(OSDI): model/godquar.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: condition layout $(OSDI) $(VENV)/installed
	rm -rf build/model/run
	signoff sim $(SIM) model $(CONDITION) --out build/model/run
	@cat build/model/run/spec/model/*/command.log build/model/run/spec/model/*/model/godquar_fit.spice

# ---- datasheet -----------------------------------------------------------------
# doc/datasheet.rst and its plots come from the runs made here: the three
# sign-off runs and the datasheet testbenches at the locked corners.
datasheet: layout $(OSDI) $(VENV)/installed
	for config in $(CORE) $(CONFIG) $(CROSSINGS); do signoff run $$config -j $(JOBS) || exit 1; done
	signoff sim $(SIM) noisebreak harmonics --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/datasheet/benches
	signoff sim $(SIM) offset --corner slow_cold,fast_hot --samples 30 -j $(JOBS) --out build/datasheet/offset_corners
	$(PYTHON) doc/datasheet.py
