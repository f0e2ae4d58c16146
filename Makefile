PYTHON ?= python3
VENV := .venv
ALPINE := $(VENV)/bin/alpine
SIGNOFF ?= signoff
CONFIG := signoff/chargeamp.toml

DESIGNS := designs/inpair.json tests/cases/inpair_nf3.json
CELLS := $(foreach design,$(DESIGNS),$(basename $(notdir $(design))))
LAYOUTS := $(foreach cell,$(CELLS),build/gds/$(cell).gds)

.PHONY: all build test venv designs schematics layouts pytest clean
.DELETE_ON_ERROR:

all: build
	$(SIGNOFF) run $(CONFIG)

build: venv designs schematics layouts

test: build
	$(VENV)/bin/python -m pytest -q
	$(SIGNOFF) run $(CONFIG)

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e ".[test]"
	touch $@

designs: designs/inpair.json

designs/inpair.json: alpine/size/inpair.py | venv
	$(ALPINE) size-inpair --out $@

schematics: $(foreach cell,$(CELLS),netlist/$(cell).spice)

netlist/%.spice: xschem/xschemrc alpine/emit/schematic.py alpine/emit/netlist.py alpine/emit/templates/cell.sch.j2 | venv
	$(ALPINE) schematic $(filter %/$*.json,$(DESIGNS))

layouts: $(LAYOUTS)

build/gds/%.gds: alpine/layout/*.py alpine/layout/templates/* | venv
	$(ALPINE) devices $(filter %/$*.json,$(DESIGNS)) --script magic/$*_devices.tcl --out build/gds/devices/$*
	$(ALPINE) layout $(filter %/$*.json,$(DESIGNS)) --devices build/gds/devices/$* --out $@

clean:
	rm -rf build
