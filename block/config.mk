export DESIGN_NAME = hc_block
export PLATFORM    = ihp-sg13g2

include $(dir $(lastword $(MAKEFILE_LIST)))../flow/hardcells.mk

export VERILOG_FILES = $(HC_ROOT)/block/hc_block.v
export SDC_FILE      = $(HC_ROOT)/block/constraint.sdc

# Set HC_CELEM=kit to build the block with the kit stand-in for hc_celem_1.
HC_CELEM ?= cell
ifeq ($(HC_CELEM),kit)
  export VERILOG_DEFINES = -DHC_CELEM_KIT
endif

# SYNTHESIS
export SWAP_ARITH_OPERATORS = 1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# SEEDS
export OR_SEED = 42
