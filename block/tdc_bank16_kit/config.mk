# ------------------------------------------------------------------
# config.mk   OpenROAD-flow-scripts set-up of the kit-cell bank
# ------------------------------------------------------------------
KIT_BANK := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BANK     := $(abspath $(KIT_BANK)/../tdc_bank16)

export DESIGN_NAME     = tdc_bank16_kit
export DESIGN_NICKNAME = tdc_bank16_kit
export PLATFORM        = ihp-sg13g2

# The same periphery, mapped by make as for tdc_bank16.
export SYNTH_NETLIST_FILES = $(KIT_BANK)/tdc_bank16_kit.v $(WORK_HOME)/periphery.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(BANK)/tdc_bank16.sdc

export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 0.5
export CORE_MARGIN       = 4.8
export PLACE_DENSITY     = 0.6
export GPL_TIMING_DRIVEN = 0

export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PDN_TCL            = $(KIT_BANK)/pdn.tcl
export PRE_FLOORPLAN_TCL  = $(KIT_BANK)/keep.tcl
export POST_FLOORPLAN_TCL = $(KIT_BANK)/release.tcl

export DETAILED_ROUTE_END_ITERATION = 64
export OR_SEED                      = 1
