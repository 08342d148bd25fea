# Three channels of the read-out block, with the routed block's settings and hooks.
# `make block-large` runs it into build/block_large. It is not part of CI.

LARGE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(LARGE_DIR)/../config.mk

export DESIGN_NAME = ub_readout_large
export DESIGN_NICKNAME = ub_readout_large

# The channels leave their kept instances to the top.
export VERILOG_FILES = $(BLOCK_DIR)/ub_readout.v $(LARGE_DIR)/ub_readout_large.v \
    $(UBRIK_ROOT)/build/block_large/ub_spares.v
export VERILOG_DEFINES = -DUB_SPARES_ABOVE
export SDC_FILE = $(LARGE_DIR)/ub_readout_large.sdc

# A core of 280 um has 3.06 times the area of the routed block's 160 um, for the same utilisation.
export DIE_AREA = 0 0 320 320
export CORE_AREA = 20 20 300 300
