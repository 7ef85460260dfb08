HC_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# FLIP-FLOP SWITCH
# Yosys maps every plain register that it infers onto HC_FLOP. Our other flip-flops are kept
# from it, because dfflibmap would otherwise take the smallest of them.
HC_FLOP ?= hc_dff_basic_1
HC_FLOPS := $(sort $(basename $(notdir $(wildcard $(HC_ROOT)/lef/hc_*dff*.lef))))
ifeq ($(filter $(HC_FLOP),$(HC_FLOPS)),)
  $(error HC_FLOP = $(HC_FLOP) is none of our flip-flops ($(HC_FLOPS)))
endif
export DONT_USE_CELLS += $(filter-out $(HC_FLOP),$(HC_FLOPS))

# LIBRARY VIEWS
# The site LEF comes first, because every cell LEF names hc_dh.
export ADDITIONAL_LEFS += $(HC_ROOT)/lef/hc_site.lef \
                          $(filter-out %/hc_site.lef,$(sort $(wildcard $(HC_ROOT)/lef/*.lef)))
export ADDITIONAL_GDS += $(sort $(wildcard $(HC_ROOT)/build/gds/*.gds))
export ADDITIONAL_TYP_LIBS += $(HC_ROOT)/lib/hardcells_tt_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS += $(HC_ROOT)/lib/hardcells_ss_1p08V_125C.lib
export ADDITIONAL_SITES += hc_dh

ifeq ($(wildcard $(HC_ROOT)/build/gds/*.gds),)
  $(error no GDS of our cells in $(HC_ROOT)/build/gds; run make flow in $(HC_ROOT) first)
endif

# YOSYS VIEW
# Yosys cannot read the statetable of hc_celem_1, so synthesis reads a view of the typical
# Liberty written by make flow. The OpenROAD steps read the committed Liberty of each corner,
# which they do only when CORNERS is set.
HC_YOSYS_LIB = $(HC_ROOT)/build/flow/hardcells_tt_1p20V_27C.lib
export LIB_FILES = $(filter-out $(HC_ROOT)/lib/%,$(TYP_LIB_FILES)) $(HC_YOSYS_LIB)
export CORNERS = typ slow

ifeq ($(wildcard $(HC_YOSYS_LIB)),)
  $(error no $(HC_YOSYS_LIB); run make flow in $(HC_ROOT) first)
endif

# ROWS, TAPS AND FILL
export TAPCELL_TCL = $(HC_ROOT)/flow/tapcell.tcl
export PRE_FILLCELL_TCL = $(HC_ROOT)/flow/fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# FLIP-FLOPS LEFT ON KIT CELLS
export POST_SYNTH_TCL = $(HC_ROOT)/flow/kit_flops.tcl

# ARITHMETIC
# scripts/util.tcl stops the flow when SWAP_ARITH_OPERATORS or SYNTH_WRAPPED_OPERATORS is set
# without OPENROAD_HIERARCHICAL.
export OPENROAD_HIERARCHICAL = $(if $(SWAP_ARITH_OPERATORS)$(SYNTH_WRAPPED_OPERATORS),1,0)
