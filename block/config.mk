export DESIGN_NAME = hc_block
export PLATFORM    = ihp-sg13g2

HC_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(HC_ROOT)/block/hc_block.v
export SDC_FILE      = $(HC_ROOT)/block/constraint.sdc

# Set HC_CELEM=kit to build the block with the kit stand-in for hc_celem_1.
HC_CELEM ?= cell
ifeq ($(HC_CELEM),kit)
  export VERILOG_DEFINES = -DHC_CELEM_KIT
endif

# LIBRARY VIEWS
# The site LEF comes first, because every cell LEF names hc_dh.
export ADDITIONAL_LEFS      = $(HC_ROOT)/lef/hc_site.lef \
                             $(filter-out %/hc_site.lef,$(sort $(wildcard $(HC_ROOT)/lef/*.lef)))
export ADDITIONAL_GDS       = $(sort $(wildcard $(HC_ROOT)/build/gds/*.gds))
export ADDITIONAL_TYP_LIBS  = $(HC_ROOT)/lib/hardcells_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(HC_ROOT)/lib/hardcells_ss_1p08V_125C.lib
export ADDITIONAL_SITES     = hc_dh

# Yosys reads every Liberty a second time as whiteboxes and stops on the statetable node of
# hc_celem_1, so synthesis reads a view of our typical Liberty without it, which make block
# writes. OpenROAD reads the committed Liberty of each corner.
export CORNERS   = typ slow
export LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
                   $(HC_ROOT)/build/block/synthesis/hardcells_tt_1p20V_27C.lib

ifeq ($(ADDITIONAL_GDS),)
  $(error no GDS of our cells in $(HC_ROOT)/build/gds; run make layout first)
endif

# Our cells are instantiated by name; yosys and the resizer use kit cells only.
export DONT_USE_CELLS += hc_*

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export TAPCELL_TCL = $(HC_ROOT)/block/tapcell.tcl
export POST_PDN_TCL = $(HC_ROOT)/block/stripes.tcl

# FILL
export PRE_FILLCELL_TCL = $(HC_ROOT)/block/fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# SEEDS
export OR_SEED = 42
