# counter: RTL synthesised by Yosys onto Ocsel cells, placed and routed.
OCSEL_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(OCSEL_DESIGN_DIR)/../common.mk

export DESIGN_NAME     = counter
export DESIGN_NICKNAME = counter
# gates and the flop Yosys maps the RTL onto; the flow stops naming any that
# the build lacks (and, being synthesised, a tie-high/low and a buffer cell)
export OCSEL_REQUIRED_CELLS = ocsel__nand2_1 ocsel__nor2_1 ocsel__inv_1 ocsel__dfxtp_1
# sign-off demands every logic cell of the library in the routed block
export OCSEL_USE_EVERY_CELL = 1
# one instance of every cell, generated from the library (ocsel.block.sampler)
export OCSEL_SAMPLER = $(OCSEL_BUILD)/block/counter/src/ocsel_sampler.v

export VERILOG_FILES = $(OCSEL_DESIGN_DIR)/counter.v $(OCSEL_SAMPLER)
export SDC_FILE      = $(OCSEL_DESIGN_DIR)/constraint.sdc
# the sampler's instances stay exactly one of each cell
export PROTECT_INSTANCES = u_smp*

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
