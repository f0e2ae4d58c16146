PYTHON ?= python3
VENV := .venv
# run from the tree, so that a patched copy runs its own code
ALPINE := $(VENV)/bin/python -m alpine
SIGNOFF ?= signoff
CONFIG := signoff/chargeamp.toml
# parallel ngspice runs; empty means the cores available
JOBS ?=
jobs = $(if $(JOBS),--jobs $(JOBS))
GMID_SOURCES := $(wildcard alpine/gmid/grid.py alpine/gmid/sweep.py alpine/gmid/templates/sweep.sp.j2)

TEST_CELLS := tests/cases/bin_fingers.json tests/cases/bin_mirror.json
DESIGNS := designs/inpair.json tests/cases/inpair_nf3.json $(TEST_CELLS)
CELLS := $(basename $(notdir $(DESIGNS)))
# cells of the amplifier drawn as blocks of strips
BLOCKS := chargeamp_bias chargeamp_stage1 chargeamp_stage2 chargeamp_cmfb1 chargeamp_cmfb2 chargeamp_reset chargeamp_feedback
LAYOUTS := $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
GENERATED := designs xschem netlist magic benches
design_of = $(filter %/$(1).json,$(DESIGNS))

.PHONY: all build test venv tables gmid mismatch gmid-doc chargeamp-doc designs predict schematics benches layouts picture pytest current check-predictions clean FORCE
.DELETE_ON_ERROR:

all: build
	$(SIGNOFF) run $(CONFIG)
	$(FEEDBACK_CAP)

build: venv tables designs schematics benches layouts

test: build pytest current check-predictions
	$(SIGNOFF) run $(CONFIG)
	$(FEEDBACK_CAP)

# the capacitance across C_F in sign-off's extraction of the feedback cell, against the sizer's device runs
FEEDBACK_CAP = $(ALPINE) feedback-cap build/signoff/chargeamp/netlists/chargeamp_feedback.spice \
  --design designs/chargeamp.json --work build/feedback_cap

# SET-UP
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -e ".[test]"
	touch $@

# DEVICE DATA
tables: gmid mismatch

gmid: build/gmid/.built

build/gmid/.built: $(GMID_SOURCES) | venv
	$(ALPINE) tables --out build/gmid $(jobs)
	touch $@

# remade on every build, so that the committed coefficients are checked against our own runs; an unchanged
# fit leaves the file's time alone, so the amplifier is not sized again
mismatch: venv
	$(ALPINE) mismatch --out designs/mismatch.toml --work build/mismatch $(jobs)

# the gm/ID picture and the generated tables in doc/gmid.md, remade on request
gmid-doc: gmid
	$(ALPINE) gmid-doc --doc doc/gmid.md --picture doc/gmid.png

# the generated tables in doc/chargeamp.md, remade on request
chargeamp-doc: designs
	$(ALPINE) chargeamp-doc --doc doc/chargeamp.md --design designs/chargeamp.json

# SIZING
# The command line (alpine/cli.py) is left out of the sizer's sources, because every command of the tool
# lives there. designs/mismatch.toml has no rule of its own, so that a layout build does not fit again;
# a full build runs the fit before it sizes.
# The area model plans each block as the layout generator does, so the planner's modules are sources too.
# The input pair's own sizer and layout stay out, so that a fault build of the pair's ring does not size
# again; the area model reads only their spacings.
SIZER_SOURCES := $(filter-out alpine/size/inpair.py,$(wildcard alpine/size/*.py)) $(wildcard alpine/model/*.py) \
  $(wildcard alpine/layout/strips.py alpine/layout/blocks.py alpine/layout/common.py alpine/layout/core.py \
  alpine/layout/vias.py) \
  alpine/design.py alpine/kit.py alpine/spice.py alpine/gmid/table.py alpine/gmid/grid.py alpine/gmid/sweep.py
SIZER_INPUTS := $(SIZER_SOURCES) build/gmid/.built designs/mismatch.toml signoff/chargeamp.limits.toml $(CONFIG) \
  $(wildcard designs/guards.toml designs/wiring.toml)

designs: designs/chargeamp.json designs/inpair.json

# the amplifier from the tables, then the input pair's own cell at the amplifier's size
designs/chargeamp.json: $(SIZER_INPUTS) | venv
	$(ALPINE) size --out $@ $(jobs)

designs/inpair.json: designs/chargeamp.json alpine/size/inpair.py alpine/design.py alpine/layout/common.py | venv
	$(ALPINE) size-inpair --from $< --out $@

# the hand model's predictions for the sizes already in the design file, remade on request
predict: venv
	$(ALPINE) predict --design designs/chargeamp.json

# SCHEMATICS, NETLISTS AND BENCHES
schematics: designs
	$(ALPINE) schematic designs/chargeamp.json $(DESIGNS)

BENCHES := headroom ac loop startup release noise rf

benches: schematics
	for bench in $(BENCHES); do \
	  $(ALPINE) bench $$bench --design designs/chargeamp.json --netlist netlist/chargeamp.spice --out benches/$$bench.sp || exit 1; \
	done

# LAYOUTS
layouts: $(LAYOUTS)

build/gds/%.gds: FORCE | designs
	$(ALPINE) devices $(call design_of,$*) --script magic/$*_devices.tcl --out build/gds/devices/$*
	$(ALPINE) layout $(call design_of,$*) --devices build/gds/devices/$* --out $@

# the binning test's cells are one row of devices in a p-tap ring
build/gds/bin_%.gds: FORCE | designs
	$(ALPINE) devices $(call design_of,bin_$*) --script magic/bin_$*_devices.tcl --out build/gds/devices/bin_$*
	$(ALPINE) layout $(call design_of,bin_$*) --devices build/gds/devices/bin_$* --out $@ --placer row

# the amplifier's blocks, each from its cell of the design file; the first stage places the input pair whole
arrays_of = $(if $(filter stage1,$(1)),--array inpair designs/inpair.json build/gds/inpair.gds)
build/gds/chargeamp_stage1.gds: build/gds/inpair.gds

build/gds/chargeamp_%.gds: FORCE | designs
	$(ALPINE) devices designs/chargeamp.json --cell chargeamp_$* --script magic/chargeamp_$*_devices.tcl --out build/gds/devices/chargeamp_$*
	$(ALPINE) layout designs/chargeamp.json --cell chargeamp_$* --devices build/gds/devices/chargeamp_$* $(call arrays_of,$*) --out $@

# each drawn cell's picture in doc/, remade on request
PICTURES := inpair $(BLOCKS)

picture: $(PICTURES:%=build/gds/%.gds)
	for cell in $(PICTURES); do $(VENV)/bin/python -m alpine.views.picture build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# CHECKS
pytest: build
	$(VENV)/bin/python -m pytest -q

# ngspice at tt against the predictions and tolerances that the design file stated
check-predictions: schematics
	$(ALPINE) check-predictions --design designs/chargeamp.json --netlist netlist/chargeamp.spice --work build/predictions

# the committed generated files must be the ones that this build made
current: build
	@changed=$$(git status --porcelain -- $(GENERATED)) && [ -z "$$changed" ] || \
	  { echo "generated files differ from the committed ones:"; git status --short -- $(GENERATED); exit 1; }

clean:
	rm -rf build

FORCE:
