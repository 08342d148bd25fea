# Read-out channel of kit logic with every ub_ row cell, for the OpenROAD flow scripts.
# `make block` runs it from the project's root, after writing the kept instances.

BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
UBRIK_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = ub_readout
export DESIGN_NICKNAME = ub_readout
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/ub_readout.v $(UBRIK_ROOT)/build/block/ub_spares.v
export SDC_FILE = $(BLOCK_DIR)/ub_readout.sdc

# The library's views. The platform reads Liberty only through the typical and slow lists,
# never through ADDITIONAL_LIBS.
export ADDITIONAL_LEFS = $(wildcard $(UBRIK_ROOT)/lef/*.lef)
export ADDITIONAL_GDS = $(wildcard $(UBRIK_ROOT)/build/gds/*.gds)
export ADDITIONAL_TYP_LIBS = $(UBRIK_ROOT)/lib/ubrik_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(UBRIK_ROOT)/lib/ubrik_ss_1p08V_125C.lib

# Synthesis and the resizer would otherwise map logic onto the spare gates.
export DONT_USE_CELLS = ub_*

# floorplan
export DIE_AREA = 0 0 200 200
export CORE_AREA = 20 20 180 180
export MAKE_TRACKS = $(UBRIK_ROOT)/flow/tracks.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/pre_floorplan.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/post_floorplan.tcl
export TAP_CELL_NAME = ub_tap_gr
export TAPCELL_TCL = $(BLOCK_DIR)/tapcell.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)/pre_pdn.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/post_pdn.tcl

# placement and fill
export PLACE_DENSITY = 0.60
export FILL_CELLS = ub_filltap_4 ub_filltap_2 ub_filltap_1

# No metal fill: signoff's routed check does not judge density.
export USE_FILL = 0
