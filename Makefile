# POCAL build and tests. Needs PDK_ROOT (the folder holding sky130A), xschem, ngspice,
# iverilog and the signoff command; `make setup` installs the Python packages used.
SHELL := /bin/bash
CELLS := nvc adiode bmr ea gdrv pass ladder tcomp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
PDK ?= sky130A
export PDK

.PHONY: all netlists rtl test setup chain clean check-env

all: netlists rtl

check-env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: point it at the folder that holds $(PDK)" >&2; exit 2; }
	@test -d "$$PDK_ROOT/$(PDK)/libs.tech" || { echo "there is no kit '$(PDK)' under PDK_ROOT=$$PDK_ROOT" >&2; exit 2; }

netlists: check-env $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< build/xschem

clean:
	rm -rf build

# The main job: the whole chain at typical from the beam model (VOUT, store, efficiency,
# and build/chain_tt.png).
chain: all
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	scripts/chain.sh tt

# The tests: the measurement code's unit tests and the command-line error handling.
test: all
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests

# Trim logic: the Icarus image that d_cosim (simulation="ivlng") loads in the trim benches and
# in the pocal macro of spice/pocal.spice.
RTL_SRC := rtl/trim_sar.sv rtl/trim_cosim.sv
rtl: build/rtl/trim_cosim.vvp

build/rtl/trim_cosim.vvp: $(RTL_SRC)
	@mkdir -p build/rtl
	iverilog -g2012 -s trim_cosim -o $@ $(RTL_SRC)
