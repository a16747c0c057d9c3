# argrectsizer: build, test and sign off the rect900 reference designs

PYTHON ?= python3
DESIGNS := $(wildcard designs/*.json)
CELLS := $(basename $(notdir $(DESIGNS)))
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all build test check-layout signoff designs clean

all: build

# every layout, schematic and pin map from the design files
build: $(GDS)

build/gds/%.gds: designs/%.json $(shell find src/argrectsizer -name '*.py' -o -name '*.j2')
	PYTHONPATH=src $(PYTHON) -m argrectsizer layout $< --out build

# regenerate the committed design files from their script
designs:
	PYTHONPATH=src $(PYTHON) designs/rect900.py

test:
	PYTHONPATH=src $(PYTHON) -m pytest -q tests

check-layout: build
	PYTHONPATH=src $(PYTHON) -m argrectsizer.checks.guard_ring $(GDS)

signoff: build
	signoff run signoff/rect900.toml

clean:
	rm -rf build
