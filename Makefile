# Views of the comparator, built from designs/comparator.py into build/

PYTHON ?= python3.11
PYTEST_FLAGS ?=
VENV ?= .venv
PY := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PY)
DESIGN := designs/comparator.py

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip==23.2.1
	$(PY) -m pip install -q -e ".[test]"
	touch $@

# gm/ID tables of both devices at every corner, cached on the deck, the models and ngspice
tables: $(VENV)/installed
	$(RUN) -m sizer.tables build/gmid --design $(DESIGN)

# the engine: a SciPy search through the tables, then two schematic trip runs that centre the hysteresis
# the datasheet and the model only read the engine's choice, so a change to them leaves the sizing standing
SIZING_SOURCES := $(DESIGN) $(filter-out sizer/datasheet.py sizer/model.py,$(wildcard sizer/*.py))

build/sizing/choice.json: $(SIZING_SOURCES) | tables
	$(RUN) -m sizer.sizing $(DESIGN) build

sizing: build/sizing/choice.json

views: build/sizing/choice.json
	$(RUN) -m sizer.build $(DESIGN) build

netlist: build/sizing/choice.json
	$(RUN) -m sizer.build $(DESIGN) build --views netlist

gds: build/sizing/choice.json
	$(RUN) -m sizer.build $(DESIGN) build --views gds

lef: build/sizing/choice.json
	$(RUN) -m sizer.build $(DESIGN) build --views lef

# the Verilog-A model compiled by OpenVAF; trip points and delays from the signoff run in build/signoff
# once signoff has finished one there, or from SIGNOFF_RUN, else from the engine
OPENVAF ?= openvaf
SIGNOFF_RUN ?=
model: build/sizing/choice.json
	$(RUN) -m sizer.model $(DESIGN) build --openvaf $(OPENVAF) $(if $(SIGNOFF_RUN),--run $(SIGNOFF_RUN))

# a model of the kept signoff run against its extracted comparator and the schematic, trip and delay benches at tt
model-check: model netlist
	$(RUN) -m pytest -q $(PYTEST_FLAGS) tests/test_model.py

# time and ngspice runs of the engine, tables cached
benchmark: tables
	$(RUN) -m sizer.sizing $(DESIGN) build --benchmark

# committed copies of generated views
committed: views
	cp build/netlist/input_pair.spice netlist/input_pair.spice
	cp build/netlist/comparator.spice netlist/comparator.spice

# our own check of the comparator's guard ring and supply straps; the driver's transistors stand outside the ring
layout-check: views
	$(RUN) -m sizer.checks.layout build/gds/comparator.gds --cell comparator \
		--driver-devices $$(grep -cE '^XM(PI|NI|NS|PO|NO)_' build/netlist/comparator.spice)

test: views
	$(RUN) -m pytest -q $(PYTEST_FLAGS) tests

signoff: views
	signoff run signoff/comparator.toml

# predictions against the schematic, after signoff has left its runs in build/signoff
prediction: views
	$(RUN) -m sizer.checks.prediction build/predictions/comparator.json --signoff build/signoff/comparator \
		--pending signoff/pending --out build/prediction

# the datasheet from the sized comparator and a signoff run, named by the commit it was run on
SIGNOFF_RUN ?= build/signoff/comparator
COMMIT ?= $(shell git rev-parse --short HEAD)

$(VENV)/doc-installed: $(VENV)/installed
	$(PY) -m pip install -q -e ".[doc]"
	touch $@

datasheet: netlist $(VENV)/doc-installed
	$(RUN) -m sizer.datasheet $(SIGNOFF_RUN) --commit $(COMMIT)

# Crossing corners, the input range's ends, bounce at its low end and power-up, on the extracted
# comparator; outside CI. Every part runs even when one misses, and the target fails after them.
CROSSING_CORNERS := ss_cold_rlow,ff_hot_1v62_rhigh,ff_cold_1v62,ss_hot_1v98,sf_cold,fs_cold,sf_hot,fs_hot
CROSSING_JOBS ?= 5
CROSSING_SIM := signoff sim -j $(CROSSING_JOBS)

crossings: views
	mkdir -p build/crossings
	status=0; \
	$(CROSSING_SIM) signoff/crossings.toml trip delay supply --samples 0 --corner $(CROSSING_CORNERS) \
		--out build/crossings/corners > build/crossings/corners.txt 2>&1 || status=1; \
	$(CROSSING_SIM) signoff/crossings.toml trip delay supply --samples 0 --corner ss_cold,ff_hot --at vcm=0.87,1.03 \
		--out build/crossings/range_ends > build/crossings/range_ends.txt 2>&1 || status=1; \
	$(CROSSING_SIM) signoff/comparator.toml bounce --samples 0 --corner ss_cold --at vcm=0.87 \
		--out build/crossings/bounce > build/crossings/bounce.txt 2>&1 || status=1; \
	$(CROSSING_SIM) signoff/crossings.toml powerup --corner ss_cold,ff_hot --at ramp=1u,100u --at side=1,-1 \
		--out build/crossings/powerup > build/crossings/powerup.txt 2>&1 || status=1; \
	cat build/crossings/corners.txt build/crossings/range_ends.txt build/crossings/bounce.txt build/crossings/powerup.txt; \
	exit $$status

clean:
	rm -rf build


.PHONY: all tables sizing views netlist gds lef model model-check benchmark committed layout-check test signoff prediction datasheet crossings clean
