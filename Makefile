SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)
CONFIG := signoff/readout.toml
CAPMATS := capmat_res1 capmat_res2 capmat_ff capmat_cm
PRIMITIVES := inpair mirror cgpair tgate tgate_cm guardring
LOGIC := inv1 inv4 nand2 nor2
BLOCKS := ota comparator
CELLS := $(CAPMATS) $(PRIMITIVES) $(LOGIC) $(BLOCKS)
BENCHES := ota_loop ota_settle comparator comparator_offset
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/bench/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem-home
JOBS ?= 3
# Files of sizes and unit counts that the schematics read through xschem/xschemrc
SIZES := loop/capplan.txt design/ota_sizes.txt design/logic_sizes.txt design/comparator_sizes.txt

.PHONY: all venv views gds netlist decks crossings signoff parasitics check-rings picture study test pytest pending clean

all: signoff

# The venv holds the dependencies only, so every script imports mosaic from this tree,
# including the copies that signoff plants faults in.
venv: $(VENV)/installed

# The views need only a venv that exists. A copy of the tree for a fault therefore uses
# the venv as it was copied and never reinstalls it.
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $$(python3 design/requirements.py)
	touch $(VENV)/installed

# A venv just made is already installed, so only a newer pyproject.toml installs again.
$(VENV)/installed: pyproject.toml | $(VENV)/bin/python
	[ $@ -nt pyproject.toml ] || $(VENV)/bin/pip install --quiet $$(python3 design/requirements.py)
	touch $@

views: gds netlist decks

gds: $(GDS)

$(CAPMATS:%=build/gds/%.gds) &: design/capmats.py $(wildcard mosaic/*.py) loop/capplan.txt $(CAPMATS:%=xschem/%.sch) | $(VENV)/bin/python
	$(PYTHON) design/capmats.py --out build/gds $(CAPMATS)

$(PRIMITIVES:%=build/gds/%.gds) &: design/primitives.py $(wildcard mosaic/*.py) | $(VENV)/bin/python
	$(PYTHON) design/primitives.py --out build/gds $(PRIMITIVES)

$(LOGIC:%=build/gds/%.gds) &: design/logic.py design/logic_sizes.txt $(wildcard mosaic/*.py) | $(VENV)/bin/python
	$(PYTHON) design/logic.py --out build/gds $(LOGIC)

# The OTA is drawn from the same sizes as its schematic and from the capacitor plan, whose rows the
# matrix's schematic names.
build/gds/ota.gds: design/ota.py design/floorplan.py design/ota_sizes.txt $(wildcard mosaic/*.py) loop/capplan.txt xschem/capmat_cm.sch | $(VENV)/bin/python
	$(PYTHON) design/ota.py --out build/gds

# The comparator is drawn from the same sizes as its schematic, and its gates from theirs.
build/gds/comparator.gds: design/comparator.py design/floorplan.py design/logic.py design/comparator_sizes.txt design/logic_sizes.txt $(wildcard mosaic/*.py) | $(VENV)/bin/python
	$(PYTHON) design/comparator.py --out build/gds

netlist: $(NETLISTS)

decks: $(DECKS)

# The OTA's sizes come from its sizing input, through the gm/Id tables that design/gmid.py sweeps.
design/ota_sizes.txt: design/ota.toml design/ota_sizing.py $(wildcard design/gmid/*.txt) | $(VENV)/bin/python
	mkdir -p build
	$(PYTHON) design/ota_sizing.py > build/ota_sizing.log || { cat build/ota_sizing.log; exit 1; }

# xschem in batch needs a .xschem folder in HOME, so it gets one of its own.
# A schematic holds its children, so every schematic and symbol is a prerequisite.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc $(SIZES) $(wildcard xschem/*.sym xschem/*.sch) | $(VENV)/bin/python
	mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist -N $*.spice $<
	$(PYTHON) design/netlist_check.py $@ || { rm -f $@; exit 1; }

build/bench/%.spice: xschem/tb_%.sch xschem/benchrc xschem/xschemrc $(SIZES) $(wildcard xschem/*.sym xschem/*.sch) | $(VENV)/bin/python
	mkdir -p build/bench $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/benchrc -o build/bench -N $*.spice $<
	$(PYTHON) design/netlist_check.py $@ || { rm -f $@; exit 1; }

signoff: venv views
	signoff run $(CONFIG)

# R-C extraction and LVS cannot see a missing dummy ring or guard ring, so the ring rule script is the check.
check-rings: gds
	$(PYTHON) rules/rings.py $(GDS)

parasitics: venv views
	signoff extract $(CONFIG) $(CAPMATS)
	for cell in $(CAPMATS); do $(PYTHON) design/capmat_parasitics.py build/extracted/$$cell.spice || exit 1; done

# The crossings that CI does not run, on the OTA's and the comparator's extracted netlists and, for the OTA's tail current, its schematic
crossings: venv views
	JOBS=$(JOBS) signoff/crossings.sh

# The picture in doc/ is written from the built layout.
picture: build/gds/ota.gds
	$(PYTHON) design/picture.py build/gds/ota.gds doc/ota_layout.png

study: venv
	for part in ntf coefficients plan ideal sweep noise sensitivity steps overload; do $(PYTHON) -m loop.study $$part --jobs $(JOBS) || exit 1; done

# A test that runs simulations of its own takes its share of JOBS (tests/workers.py)
pytest: venv views
	JOBS=$(JOBS) $(PYTHON) -m pytest -q -n $(JOBS) --durations=10

test: pytest check-rings signoff

pending:
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
