# ------------------------------------------------------------------
# Makefile   builds and signs off the tapbank library
# ------------------------------------------------------------------
VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/tapbank.toml

CELLS     := tdc_cap tdc_dly_1
GENERATED := tdc_dly_1
SOURCES   := $(wildcard tapbank/*.py)
INPUTS    := rules/rule_table.toml spec/slice_spec.toml $(SOURCES)

GDS       := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
REPORTS   := $(GENERATED:%=build/generator/%.toml)

.PHONY: all cells lef lock test unit signoff rules spec clean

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
cells: $(GDS) $(BUILT_LEF) $(REPORTS)

# One build writes a cell's views together, with the generator's report for a
# transistor cell. The unit tests build each cell once more under hash seed 2
# and compare the bytes with these, so make's build keeps to seed 1.
define cell_views
build/gds/$(1).gds build/lef/$(1).lef $(if $(filter $(1),$(GENERATED)),build/generator/$(1).toml) &: \
		cells/$(1).spice $$(INPUTS) | $$(VENV)/installed
	PYTHONHASHSEED=1 $$(PYTHON) -m tapbank.build $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_views,$(cell))))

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

# Bisects both lines' biases on the extracted stage and writes them into the
# corners, after a change to tdc_dly_1 or its benches.
lock: cells
	$(PYTHON) -m tapbank.lock --cores 2

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

unit: all
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
