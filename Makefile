# argrectsizer: build, test and sign off the rect900 reference designs

PYTHON ?= python3
# the reference designs and the fixed spread of sizes that every layout change is judged on
DESIGNS := $(wildcard designs/*.json) $(wildcard designs/sizes/*.json)
CELLS := $(basename $(notdir $(DESIGNS)))
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find src/argrectsizer -name '*.py' -o -name '*.j2')

.PHONY: all build reduced benches compare test check-layout signoff designs firstcut reference clean

all: build

# every layout, schematic and pin map from the design files
build: $(GDS)

build/gds/%.gds: designs/%.json $(SOURCES)
	PYTHONPATH=src $(PYTHON) -m argrectsizer layout $< --out build

build/gds/%.gds: designs/sizes/%.json $(SOURCES)
	PYTHONPATH=src $(PYTHON) -m argrectsizer layout $< --out build

# Magic's R+C netlist of each cell, reduced onto its device terminals for the benches
reduced: $(CELLS:%=build/reduced/%.spice)

build/reduced/%.spice: build/gds/%.gds src/argrectsizer/reduce.py
	signoff extract -D reduced= signoff/rect900.toml $*
	PYTHONPATH=src $(PYTHON) -m argrectsizer.reduce build/extracted/$*.spice build/netlist/$*.spice -o $@

# the sign-off decks of the benches, written from the reference design; their junction nodes are held to
# the reduced netlist that the benches simulate
benches: build/benches/steady.sp

build/benches/steady.sp: designs/rect900_gb.json build/reduced/rect900_gb.spice $(SOURCES)
	PYTHONPATH=src $(PYTHON) -m argrectsizer bench $< --decks build/benches --netlist build/reduced/rect900_gb.spice

# VOUT of the reduced netlist against Magic's after 1 us from zero, within 3 mV
CELL ?= rect900_gb
POINTS ?= tt:27
compare: reduced
	PYTHONPATH=src $(PYTHON) -m argrectsizer.compare --cell $(CELL) --point $(POINTS)

# regenerate the committed design files from their scripts
designs:
	PYTHONPATH=src $(PYTHON) designs/rect900.py
	PYTHONPATH=src $(PYTHON) designs/sizes.py

# the first cut of the reference request, written by size into the spread of sizes
firstcut:
	PYTHONPATH=src $(PYTHON) -m argrectsizer size --load 400k --vout 1.2 --freq 900e6 --variant gate-bulk \
		--stages auto --trials 0 -o designs/sizes/size_firstcut_gb.json

# the reference: size's study on the extracted layout writes rect900_gb, and designs/rect900.py writes rect900_trad
# as the same size with the traditional body nets; the study takes about an hour on four cores, outside CI
reference:
	rm -rf build/study/rect900_gb
	PYTHONPATH=src $(PYTHON) -m argrectsizer size --load 400k --vout 1.2 --freq 900e6 --variant gate-bulk \
		--stages auto --trials 120 --seed 1 --batch 4 --guard 20m -o designs/rect900_gb.json
	PYTHONPATH=src $(PYTHON) designs/rect900.py

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

check-layout: build
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.guard_ring $(GDS)
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.plates $(GDS)
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.gate_contacts $(GDS)

signoff: reduced benches
	signoff run signoff/rect900.toml

clean:
	rm -rf build
