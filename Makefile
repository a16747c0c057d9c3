# argrectsizer: build, test and sign off the rect900 reference designs

PYTHON ?= python3
DESIGNS := $(wildcard designs/*.json)
CELLS := $(basename $(notdir $(DESIGNS)))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all build reduced compare test check-layout signoff designs clean

all: build

# every layout, schematic and pin map from the design files
build: $(GDS)

build/gds/%.gds: designs/%.json $(shell find src/argrectsizer -name '*.py' -o -name '*.j2')
	PYTHONPATH=src $(PYTHON) -m argrectsizer layout $< --out build

# Magic's R+C netlist of each cell, reduced onto its device terminals for the benches
reduced: $(CELLS:%=build/reduced/%.spice)

build/reduced/%.spice: build/gds/%.gds src/argrectsizer/reduce.py
	signoff extract -D reduced= signoff/rect900.toml $*
	PYTHONPATH=src $(PYTHON) -m argrectsizer.reduce build/extracted/$*.spice build/netlist/$*.spice -o $@

# VOUT of the reduced netlist against Magic's after 1 us from zero, within 3 mV
CELL ?= rect900_gb
POINTS ?= tt:27
compare: reduced
	PYTHONPATH=src $(PYTHON) -m argrectsizer.compare --cell $(CELL) --point $(POINTS)

# regenerate the committed design files from their script
designs:
	PYTHONPATH=src $(PYTHON) designs/rect900.py

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

check-layout: build
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.guard_ring $(GDS)

signoff: reduced
	signoff run signoff/rect900.toml

clean:
	rm -rf build
