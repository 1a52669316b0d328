# ------------------------------------------------------------------
# config.mk   OpenROAD-flow-scripts set-up of tdc_bank16
# ------------------------------------------------------------------
BANK    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT := $(abspath $(BANK)/../..)

export DESIGN_NAME     = tdc_bank16
export DESIGN_NICKNAME = tdc_bank16
export PLATFORM        = ihp-sg13g2

include $(BANK)/floorplan.mk

# The bank's netlist is structural, and make maps the periphery with
# periphery.tcl into the run folder before the flow starts.
export SYNTH_NETLIST_FILES = $(BANK)/tdc_bank16.v $(WORK_HOME)/periphery.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(BANK)/tdc_bank16.sdc

# ------------------------------------------------------------------
# library views
# ------------------------------------------------------------------
TAPBANK_CELLS := tdc_cap tdc_dly_1 tdc_dff_1 tdc_latrd_1 tdc_array_dly tdc_array_dff tdc_array_latrd

export ADDITIONAL_LEFS     = $(TAPBANK_CELLS:%=$(PROJECT)/lef/%.lef)
export ADDITIONAL_LIBS     = $(PROJECT)/lib/tapbank_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_GDS      = $(TAPBANK_CELLS:%=$(PROJECT)/build/gds/%.gds)

# The slices stand at fixed places and are never chosen by synthesis or repair.
export DONT_USE_CELLS += $(TAPBANK_CELLS)

# Decap cells break rule M1.b beside the slices, so the rows take fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ------------------------------------------------------------------
# floorplan, power and placement
# ------------------------------------------------------------------
export MAKE_TRACKS        = $(BANK)/make_tracks.tcl
export PDN_TCL            = $(BANK)/pdn.tcl
export PRE_FLOORPLAN_TCL  = $(BANK)/keep.tcl
export POST_FLOORPLAN_TCL = $(BANK)/place_slices.tcl
export POST_PDN_TCL       = $(BANK)/keep.tcl
export IO_CONSTRAINTS     = $(BANK)/pins.tcl

export PLACE_DENSITY     = 0.45
export GPL_TIMING_DRIVEN = 0

# ------------------------------------------------------------------
# routing
# ------------------------------------------------------------------
export PRE_GLOBAL_ROUTE_TCL        = $(BANK)/reserve_stubs.tcl
export POST_DETAIL_ROUTE_TCL       = $(BANK)/report.tcl
export PRE_FINAL_REPORT_TCL        = $(BANK)/draw_stubs.tcl
export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED                      = 1
