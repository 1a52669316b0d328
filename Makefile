# ------------------------------------------------------------------
# Makefile   builds and signs off the tapbank library
# ------------------------------------------------------------------
VENV         := .venv
PYTHON       ?= $(VENV)/bin/python
SIGNOFF      ?= signoff
CONFIG       := signoff/tapbank.toml
CLOCK_CONFIG := signoff/tapbank_clock.toml

CELLS     := tdc_cap tdc_dly_1 tdc_dff_1 tdc_latrd_1
GENERATED := tdc_dly_1 tdc_dff_1 tdc_latrd_1
# The cell build imports every module but these, which have rules of their own.
OWN_RULES := array benches lock characterise spice liberty verilog
SOURCES   := $(filter-out $(OWN_RULES:%=tapbank/%.py),$(wildcard tapbank/*.py))
INPUTS    := rules/rule_table.toml spec/slice_spec.toml $(SOURCES)

GDS       := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
REPORTS   := $(GENERATED:%=build/generator/%.toml)

# tap-column arrays, each a cap, n slices of one cell and a cap
ARRAYS    := tdc_array_dly:tdc_dly_1 tdc_array_dff:tdc_dff_1 tdc_array_latrd:tdc_latrd_1
ARRAY_NAMES := $(foreach pair,$(ARRAYS),$(firstword $(subst :, ,$(pair))))
ARRAY_GDS   := $(ARRAY_NAMES:%=build/gds/%.gds)
ARRAY_LEF   := $(ARRAY_NAMES:%=build/lef/%.lef)

# the library's committed LEF, which a block reads
LIBRARY_LEF := $(CELLS:%=lef/%.lef) $(ARRAY_NAMES:%=lef/%.lef)

KIT_REF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# every cell of the library, and the Liberty corners that the limits file names
LIBRARY   := $(CELLS) $(ARRAY_NAMES)
EXTRACTED := $(LIBRARY:%=build/extracted/%.spice)
LIBERTY   := build/lib/tapbank_tt_1p20V_25C.lib build/lib/tapbank_ss_1p08V_125C.lib
VERILOG   := $(LIBRARY:%=build/verilog/%.v)

# the delay cells once more at the clock line's bias, which CLOCK_CONFIG judges
CLOCK_CELLS   := tdc_cap tdc_dly_1 tdc_array_dly
CLOCK_LIBERTY := build/lib/tapbank_clock_tt_1p20V_25C.lib build/lib/tapbank_clock_ss_1p08V_125C.lib

.PHONY: all cells arrays pinrow block bank lines kit-block benches models lef views lock test unit signoff rules spec widths clean

all: cells arrays pinrow benches models block lines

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

# ------------------------------------------------------------------
# arrays
# ------------------------------------------------------------------
arrays: $(ARRAY_GDS) $(ARRAY_LEF)

# An array is composed from its members' built GDS and LEF, with its schematic.
define array_views
build/gds/$(1).gds build/lef/$(1).lef build/arrays/$(1).spice &: build/gds/tdc_cap.gds build/gds/$(2).gds \
		build/lef/tdc_cap.lef build/lef/$(2).lef spec/slice_spec.toml tapbank/array.py | $$(VENV)/installed
	$$(PYTHON) -m tapbank.array $(1)
endef
$(foreach pair,$(ARRAYS),$(eval $(call array_views,$(firstword $(subst :, ,$(pair))),$(lastword $(subst :, ,$(pair))))))

# ------------------------------------------------------------------
# pin-row block
# ------------------------------------------------------------------
PINROW     := build/pinrow
PINROW_RUN := $(PINROW)/pinrow.odb $(PINROW)/pinrow.def $(PINROW)/access.toml $(PINROW)/route_drc.rpt

pinrow: $(PINROW)/pinrow.gds

# OpenROAD places and routes the rows on one thread in a fresh run folder,
# and the run stands only once tapbank.block.pinrow has judged its reports.
$(PINROW_RUN) &: spec/slice_spec.toml tapbank/block/pinrow.py block/pinrow/pinrow.tcl block/report_access.tcl block/tdc_bank16/make_tracks.tcl \
		$(LIBRARY_LEF) | $(VENV)/installed
	rm -rf $(PINROW)
	mkdir -p $(PINROW)
	$(PYTHON) -m tapbank.block.pinrow verilog $(PINROW)
	RUN_DIR=$(PINROW) TECH_LEF=$(KIT_REF)/lef/sg13g2_tech.lef KIT_LEF=$(KIT_REF)/lef/sg13g2_stdcell.lef \
	CELL_LEFS="$(LIBRARY_LEF)" openroad -threads 1 -no_splash -no_init -exit block/pinrow/pinrow.tcl \
		> $(PINROW)/run.log 2>&1 || { tail -n 20 $(PINROW)/run.log; exit 1; }

$(PINROW)/checked: $(PINROW_RUN) tapbank/block/pinrow.py tapbank/block/route_check.py | $(VENV)/installed
	$(PYTHON) -m tapbank.block.pinrow check $(PINROW)
	touch $@

$(PINROW)/pinrow.gds: $(PINROW)/checked $(GDS) $(ARRAY_GDS) tapbank/block/stream.py | $(VENV)/installed
	$(PYTHON) -m tapbank.block.stream $(PINROW)/pinrow.def $@ --lef $(LIBRARY_LEF) --gds $(GDS) $(ARRAY_GDS)

# ------------------------------------------------------------------
# tdc_bank16
# ------------------------------------------------------------------
BANK         := build/tdc_bank16
BANK_SOURCES := $(wildcard block/tdc_bank16/*) block/report_access.tcl
BANK_RESULTS := $(BANK)/results/ihp-sg13g2/tdc_bank16/base
BANK_RUN     := $(BANK_RESULTS)/6_final.odb $(BANK_RESULTS)/6_final.def $(BANK_RESULTS)/6_final.v \
                $(BANK_RESULTS)/6_final.spef
KIT_LIBERTY  := $(KIT_REF)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BANK_CORES   ?= $(shell nproc)

block: $(BANK)/tdc_bank16.gds

# Rewrites the bank's netlist, places and floorplan from the slice spec.
bank: | $(VENV)/installed
	$(PYTHON) -m tapbank.block.bank

# Yosys maps the periphery, and the flow runs in its own folder from the
# committed LEF and Liberty and the built GDS. The flow is a make of its
# own, so none of this make's flags reach it.
$(BANK_RUN) &: $(BANK_SOURCES) $(LIBRARY_LEF) lib/tapbank_tt_1p20V_25C.lib $(GDS) $(ARRAY_GDS)
	rm -rf $(BANK)
	mkdir -p $(BANK)
	KIT_LIBERTY=$(KIT_LIBERTY) PERIPHERY_NETLIST=$(BANK)/periphery.v \
		yosys -q -l $(BANK)/periphery.log -c block/tdc_bank16/periphery.tcl > /dev/null
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath block/tdc_bank16/config.mk) WORK_HOME=$(abspath $(BANK)) NUM_CORES=$(BANK_CORES) \
		finish > $(BANK)/flow.log 2>&1 || { tail -n 30 $(BANK)/flow.log; exit 1; }

$(BANK)/checked: $(BANK_RUN) $(wildcard tapbank/block/*.py) | $(VENV)/installed
	$(PYTHON) -m tapbank.block.routed $(BANK)
	touch $@

$(BANK)/tdc_bank16.gds: $(BANK)/checked $(GDS) $(ARRAY_GDS) tapbank/block/stream.py | $(VENV)/installed
	$(PYTHON) -m tapbank.block.stream $(BANK_RESULTS)/6_final.def $@ --lef $(LIBRARY_LEF) --gds $(GDS) $(ARRAY_GDS)

# ------------------------------------------------------------------
# the bank of kit cells, outside make and CI
# ------------------------------------------------------------------
KIT_BANK     := build/tdc_bank16_kit
KIT_BANK_RUN := $(KIT_BANK)/results/ihp-sg13g2/tdc_bank16_kit/base/6_final.odb

kit-block: $(KIT_BANK_RUN) | $(VENV)/installed
	$(PYTHON) -m tapbank.block.kitbank --report $(KIT_BANK)

# The same flow and periphery as tdc_bank16, with the kit's tap cells.
$(KIT_BANK_RUN): $(wildcard block/tdc_bank16_kit/*) block/tdc_bank16/tdc_bank16.sdc $(BANK_RUN)
	rm -rf $(KIT_BANK)
	mkdir -p $(KIT_BANK)
	cp $(BANK)/periphery.v $(KIT_BANK)/periphery.v
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(abspath block/tdc_bank16_kit/config.mk) WORK_HOME=$(abspath $(KIT_BANK)) \
		NUM_CORES=$(BANK_CORES) finish > $(KIT_BANK)/flow.log 2>&1 || { tail -n 30 $(KIT_BANK)/flow.log; exit 1; }

# ------------------------------------------------------------------
# lines extracted from tdc_bank16
# ------------------------------------------------------------------
LINES := build/lines/tdc_bank16_lines.spice

lines: $(LINES)

# The data line, the replica and their loads are cut from the routed GDS and
# extracted with the kit's Magic rules for the line bench that signoff runs.
$(LINES): $(BANK)/tdc_bank16.gds block/tdc_bank16/slices.tcl $(LIBRARY_LEF) tapbank/block/lines.py | $(VENV)/installed
	$(PYTHON) -m tapbank.block.lines $(BANK)/tdc_bank16.gds build/lines

# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------
LINE_BENCHES  := build/benches/dly_range.sp build/benches/dly_lock.sp build/benches/dly_sigma.sp \
                 build/benches/vernier.sp build/benches/aperture.sp build/benches/latch_write.sp
BITLINE_BENCH := build/benches/bitline_read.sp

benches: $(LINE_BENCHES) $(BITLINE_BENCH)

# The line decks place a cap after every n stages, so they are written from
# the slice spec.
$(LINE_BENCHES) &: spec/slice_spec.toml tapbank/benches.py | $(VENV)/installed
	$(PYTHON) -m tapbank.benches lines

# The bitline deck carries the routed wire of the block's longest bitline.
$(BITLINE_BENCH): $(BANK_RESULTS)/6_final.spef tapbank/benches.py | $(VENV)/installed
	$(PYTHON) -m tapbank.benches bitline --spef $<

# ------------------------------------------------------------------
# models
# ------------------------------------------------------------------
models: $(LIBERTY) $(CLOCK_LIBERTY) $(VERILOG)

# Characterisation runs on the netlists that signoff extract writes, which
# are the ones signoff's model checks simulate.
$(CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

$(ARRAY_NAMES:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds build/arrays/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

build/characterise/data.json: $(EXTRACTED) signoff/tapbank.limits.toml spec/slice_spec.toml tapbank/characterise.py \
		tapbank/spice.py | $(VENV)/installed
	$(PYTHON) -m tapbank.characterise --out $@

$(LIBERTY) &: build/characterise/data.json tapbank/liberty.py $(LIBRARY_LEF) | $(VENV)/installed
	$(PYTHON) -m tapbank.liberty $< --out build/lib

# Each characterisation takes every core, so the clock bias waits for the
# data bias rather than sharing the cores with it.
build/characterise/clock.json: $(CLOCK_CELLS:%=build/extracted/%.spice) signoff/tapbank.limits.toml \
		spec/slice_spec.toml tapbank/characterise.py tapbank/spice.py | $(VENV)/installed build/characterise/data.json
	$(PYTHON) -m tapbank.characterise $(CLOCK_CELLS) --bias vctrl_clock --out $@

$(CLOCK_LIBERTY) &: build/characterise/clock.json tapbank/liberty.py $(CLOCK_CELLS:%=lef/%.lef) | $(VENV)/installed
	$(PYTHON) -m tapbank.liberty $< --prefix tapbank_clock --out build/lib

$(VERILOG) &: build/lib/tapbank_tt_1p20V_25C.lib tapbank/verilog.py | $(VENV)/installed
	$(PYTHON) -m tapbank.verilog $< $(LIBRARY) --out build/verilog

# Copies the freshly built LEF over the committed views, after a layout change.
lef: cells arrays
	cp $(BUILT_LEF) $(ARRAY_LEF) lef/

# Copies the freshly built Liberty and Verilog over the committed views.
views: models
	cp $(LIBERTY) $(CLOCK_LIBERTY) lib/
	cp $(VERILOG) verilog/

# ------------------------------------------------------------------
# generated inputs
# ------------------------------------------------------------------
rules: | $(VENV)/installed
	$(PYTHON) rules/recompute_rules.py

spec: | $(VENV)/installed
	$(PYTHON) spec/measure_spec.py

# Lays each x1 slice cell out from 12 sites up on one core; the spec takes
# P from what it writes.
widths: | $(VENV)/installed
	$(PYTHON) spec/slice_widths.py

# Bisects both lines' biases on the extracted stage and writes them into the
# corners, after a change to tdc_dly_1 or its benches.
lock: cells arrays $(LINE_BENCHES)
	$(PYTHON) -m tapbank.lock --cores 2

# ------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CLOCK_CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

unit: all
	$(PYTHON) -m pytest -q

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CLOCK_CONFIG)

clean:
	rm -rf build
