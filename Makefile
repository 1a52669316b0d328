# ------------------------------------------------------------------
# Makefile   builds and signs off the tapbank library
# ------------------------------------------------------------------
VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/tapbank.toml

CELLS   := tdc_cap tdc_dly_1
SOURCES := $(wildcard tapbank/*.py)
INPUTS  := rules/rule_table.toml spec/slice_spec.toml $(SOURCES)

GDS       := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells lef test unit signoff rules spec clean

all: cells

# ------------------------------------------------------------------
# python environment
# ------------------------------------------------------------------
# Everything takes the environment as an order-only prerequisite, so that a
# copy of the project with other time stamps does not install it again.
$(VENV)/installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------
cells: $(GDS) $(BUILT_LEF)

build/gds/%.gds build/lef/%.lef: cells/%.spice $(INPUTS) | $(VENV)/installed
	$(PYTHON) -m tapbank.build $*

# Copies the freshly built LEF over the committed views, after a layout change.
lef: cells
	cp $(BUILT_LEF) lef/

# ------------------------------------------------------------------
# generated inputs
# ------------------------------------------------------------------
rules: | $(VENV)/installed
	$(PYTHON) rules/recompute_rules.py

spec: | $(VENV)/installed
	$(PYTHON) spec/measure_spec.py

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

unit: | $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
