# POCAL build and tests. Needs PDK_ROOT (the folder holding sky130A), xschem, ngspice,
# iverilog and the signoff command; `make setup` installs the Python packages used.
SHELL := /bin/bash
CELLS := nvc adiode bmr ea gdrv pass ladder tcomp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
PDK ?= sky130A
export PDK

.PHONY: all netlists rtl layout test setup chain clean check-env

all: netlists rtl layout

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

# Drawn core: the ladder from layout/ladder.tcl, written by Magic as build/layout/ladder.mag
# (with its device cells) and ladder.gds. Magic reads the script with stdin from /dev/null, so
# that a failing script ends the run instead of waiting at the prompt.
layout: build/layout/ladder.gds

build/layout/ladder.gds: layout/ladder.tcl | check-env
	@mkdir -p build/layout
	rm -f build/layout/ladder.mag build/layout/ladder.gds
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		../../layout/ladder.tcl < /dev/null > ladder.log 2>&1 || { cat ladder.log; exit 1; }
	@test -s build/layout/ladder.mag -a -s build/layout/ladder.gds || { cat build/layout/ladder.log; echo "layout: Magic wrote no ladder.mag or ladder.gds" >&2; exit 1; }
