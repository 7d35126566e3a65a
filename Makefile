# POCAL build and tests. Needs PDK_ROOT (the folder holding sky130A), xschem, ngspice,
# iverilog and the signoff command; `make setup` installs the Python packages used.
SHELL := /bin/bash
CELLS := nvc adiode bmr ea gdrv pass ladder tcomp
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl test setup chain clean check-env

all: netlists rtl

check-env:
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: point it at the folder that holds sky130A" >&2; exit 2; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "PDK_ROOT=$$PDK_ROOT holds no sky130A kit" >&2; exit 2; }

netlists: check-env $(NETLISTS)

build/xschem/%.spice: xschem/%.sch scripts/netlist.sh
	scripts/netlist.sh $< build/xschem

clean:
	rm -rf build
