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
	$(RUN) -m sizer.gmid build/gmid --design $(DESIGN)

views: tables
	$(RUN) -m sizer.build $(DESIGN) build

netlist: tables
	$(RUN) -m sizer.build $(DESIGN) build --views netlist

gds: $(VENV)/installed
	$(RUN) -m sizer.build $(DESIGN) build --views gds

# committed copies of generated views
committed: views
	cp build/netlist/input_pair.spice netlist/input_pair.spice
	cp build/netlist/comparator.spice netlist/comparator.spice

test: views
	$(RUN) -m pytest -q $(PYTEST_FLAGS) tests

signoff: views
	signoff run signoff/comparator.toml

clean:
	rm -rf build


.PHONY: all tables views netlist gds committed test signoff clean
