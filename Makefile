# argrectsizer: build, test and sign off the rect900 reference designs

# the project's venv, made by make test and make signoff when it is missing or older than pyproject.toml
VENV := .venv
VENV_PYTHON := $(abspath $(VENV))/bin/python
BOOTSTRAP ?= $(shell command -v python3.11 || command -v python3)
PYTHON ?= $(if $(wildcard $(VENV_PYTHON)),$(VENV_PYTHON),python3)
# the reference designs and the fixed spread of sizes that every layout change is judged on
DESIGNS := $(wildcard designs/*.json) $(wildcard designs/sizes/*.json)
CELLS := $(basename $(notdir $(DESIGNS)))
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(shell find src/argrectsizer -name '*.py' -o -name '*.j2')

.PHONY: all venv build reduced benches compare test check-layout signoff designs firstcut reference clean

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
DECKS := $(addprefix build/benches/,steady.sp tran.sp sense.sp steady24.sp)
benches: $(DECKS)

$(DECKS) &: designs/rect900_gb.json designs/rect900_trad.json build/reduced/rect900_gb.spice $(SOURCES)
	PYTHONPATH=src $(PYTHON) -m argrectsizer bench $< --decks build/benches --netlist build/reduced/rect900_gb.spice \
		--twin designs/rect900_trad.json --band 2.4e9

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
# as the same size with the traditional body nets; the study takes about two and a half hours on four cores, outside CI.
# size writes its least short trial before it stops on a request that it can't meet, so the design file is
# copied into designs only when size exits 0
reference:
	rm -rf build/study/rect900_gb
	mkdir -p build/reference
	PYTHONPATH=src $(PYTHON) -m argrectsizer size --load 400k --vout 1.2 --freq 900e6 --variant gate-bulk \
		--stages auto --trials 120 --seed 1 --batch 4 --guard 20m -o build/reference/rect900_gb.json
	cp build/reference/rect900_gb.json designs/rect900_gb.json
	PYTHONPATH=src $(PYTHON) designs/rect900.py

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(BOOTSTRAP) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "make: Python 3.11 or newer is needed"; exit 1; }
	$(BOOTSTRAP) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e '.[test]'
	touch $@

test: venv
	PATH=$(abspath $(VENV))/bin:$$PATH PYTHONPATH=src $(VENV_PYTHON) -m pytest -q tests

check-layout: build
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.guard_ring $(GDS)
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.plates $(GDS)
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.gate_contacts $(GDS)

# the rules and the sign-off run with the venv's Python first on PATH, which the post scripts and faults call
signoff: venv
	$(MAKE) PYTHON=$(VENV_PYTHON) reduced benches
	PATH=$(abspath $(VENV))/bin:$$PATH PYTHON=$(VENV_PYTHON) signoff run signoff/rect900.toml

clean:
	rm -rf build
