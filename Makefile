# Views of the comparator, built from designs/comparator.py into build/

PYTHON ?= python3.11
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

views: $(VENV)/installed
	$(RUN) -m sizer.build $(DESIGN) build

netlist: $(VENV)/installed
	$(RUN) -m sizer.build $(DESIGN) build --views netlist

gds: $(VENV)/installed
	$(RUN) -m sizer.build $(DESIGN) build --views gds

# committed copies of generated views
committed: views
	cp build/netlist/input_pair.spice netlist/input_pair.spice

test: $(VENV)/installed
	$(RUN) -m pytest -q tests

signoff: views
	signoff run signoff/comparator.toml

clean:
	rm -rf build

.PHONY: all views netlist gds committed test signoff clean
