# ------------------------------------------------------------------
# Makefile   builds and signs off the tapbank library
# ------------------------------------------------------------------
PYTHON  ?= .venv/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/tapbank.toml

CELLS   := tdc_cap
SOURCES := $(wildcard tapbank/*.py)
INPUTS  := rules/rule_table.toml spec/slice_spec.toml $(SOURCES)

GDS       := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)

.PHONY: all cells lef test unit signoff rules spec clean

all: cells

# ------------------------------------------------------------------
# cells
# ------------------------------------------------------------------
cells: $(GDS) $(BUILT_LEF)

build/gds/%.gds build/lef/%.lef: cells/%.spice $(INPUTS)
	$(PYTHON) -m tapbank.build $*

# Copies the freshly built LEF over the committed views, after a layout change.
lef: cells
	cp $(BUILT_LEF) lef/

# ------------------------------------------------------------------
# generated inputs
# ------------------------------------------------------------------
rules:
	$(PYTHON) rules/recompute_rules.py

spec:
	$(PYTHON) spec/measure_spec.py

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
