# ============================================================================
# Makefile   Godquar simulation, tests and sign-off
# ============================================================================
CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
RANGE  ?= lo
SEED   ?= 7
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python

CONFIG := signoff/godquar.toml
KIT    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS  := godquar_core godquar_replica godquar_load godquar_amp godquar_bias

# ---- process corner to signoff corner ---------------------------------------
corner_tt := tt
corner_ss := slow_cold
corner_ff := fast_hot
range_lo  := 0
range_hi  := 1

.PHONY: sim mc test layout extract pex-sim model datasheet

sim:
	@test -n "$(corner_$(CORNER))" || { echo "make sim: CORNER is tt, ss or ff" >&2; exit 2; }
	@test -n "$(range_$(RANGE))" || { echo "make sim: RANGE is lo or hi" >&2; exit 2; }
	@echo "make sim: figures at one condition; rows are compared for information, and make test is the sign-off"
	-signoff sim $(CONFIG) demod dcgrid bandwidth --corner $(corner_$(CORNER)) \
	    --at vdd=$(VDD) --at temp=$(TEMP) --at hi=$(range_$(RANGE)) --out build/sim

# One mismatch sample, outside signoff, which draws samples in twos or more.
mc:
	rm -rf build/mc/$(SEED) && mkdir -p build/mc/$(SEED)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/mc/$(SEED)/.spiceinit
	{ echo "* Godquar mismatch sample $(SEED)"; \
	  echo ".lib $(KIT) tt_mm"; \
	  echo ".option seed=$(SEED)"; \
	  echo ".temp 27"; \
	  for cell in $(CELLS); do echo ".include $(CURDIR)/cells/$$cell.spice"; done; \
	  echo ".include $(CURDIR)/bench/mismatch.sp"; \
	  echo ".end"; } > build/mc/$(SEED)/sample.sp
	cd build/mc/$(SEED) && ngspice -b sample.sp > run.log 2>&1
	$(PYTHON) -m measure mismatch build/mc/$(SEED)

test:
	$(PYTHON) -m pytest -q tests
	@echo "---- signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

# ---- core layout -------------------------------------------------------------
# The layout scripts need the klayout module, which PYTHON_EXE has.
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/godquar_core.py build/gds/godquar_core.gds
	$(PYTHON_EXE) doc/plot_layout.py build/gds/godquar_core.gds doc/godquar_core_layout.png

extract: layout
	signoff extract signoff/godquar_core.toml godquar_core

pex-sim model datasheet:
	@echo "make $@: not built yet; the core layout, its extraction, the model and the datasheet come later" >&2
	@exit 1
