# invchain: structural netlist of inverters, placed and routed without synthesis.
OCSEL_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(OCSEL_DESIGN_DIR)/../common.mk

export DESIGN_NAME     = invchain
export DESIGN_NICKNAME = invchain
# cells the netlist instantiates: the flow stops naming any that the build lacks
export OCSEL_REQUIRED_CELLS = ocsel__inv_1 ocsel__inv_2

# the netlist enters the flow as it is (no Yosys) ...
export SYNTH_NETLIST_FILES = $(OCSEL_DESIGN_DIR)/invchain.v
export SDC_FILE            = $(OCSEL_DESIGN_DIR)/constraint.sdc
# ... and leaves it as it is: every instance and its nets dont_touch
export PROTECT_INSTANCES   = *

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
