# Ocsel platform for OpenROAD-flow-scripts: our cells only.
#
# PLATFORM_DIR is build/platform: `python -m ocsel.block.platform` copies the
# files of this folder there and writes beside them the files it derives from
# the build (cells.mk, make_tracks.tcl, pdn.tcl, setRC.tcl, ocsel.lyt).  The
# cell list, LEF, Liberty and GDS are read from build/lib and build/gds, so
# adding a cell to the library needs no edit here.
#
# A design sets PLATFORM = ocsel and PLATFORM_DIR = <build>/platform.

ifeq ($(wildcard $(PLATFORM_DIR)/cells.mk),)
  $(error $(PLATFORM_DIR)/cells.mk missing: run `python -m ocsel.block.platform <build>` first)
endif
include $(PLATFORM_DIR)/cells.mk

export PROCESS = 130

# ---- views (from the build) ---------------------------------------------------
export TECH_LEF  = $(OCSEL_TECH_LEF)
export SC_LEF    = $(OCSEL_LEF)
# the flow times one corner (tt); sign-off times every corner with OpenSTA
export LIB_FILES = $(OCSEL_LIB_TT) $(ADDITIONAL_LIBS)
export GDS_FILES = $(OCSEL_GDS) $(ADDITIONAL_GDS)

# only Ocsel cells exist in this platform; the kit's cells are named here as
# well, so that no step could pick one even if a kit Liberty were added
export DONT_USE_CELLS += sky130_fd_sc_*

# ---- synthesis ----------------------------------------------------------------
# tie cells: Liberty cells without inputs and output function 1 / 0.  Without
# them a netlist must not need constants (and repair_tie_fanout is skipped).
ifneq ($(strip $(OCSEL_TIEHI)),)
  export TIEHI_CELL_AND_PORT = $(OCSEL_TIEHI)
  export TIELO_CELL_AND_PORT = $(OCSEL_TIELO)
else
  export SKIP_REPAIR_TIE_FANOUT ?= 1
endif
# smallest buffer (ocsel__buf_1 once it exists); without one, Yosys must not
# insert pass-through buffers (insbuf would put an inverter there)
ifneq ($(strip $(OCSEL_BUF)),)
  export MIN_BUF_CELL_AND_PORTS = $(OCSEL_BUF)
  export ABC_DRIVER_CELL = $(firstword $(OCSEL_BUF))
else
  # ... and the resizer has nothing to work with (platform.tcl skips its
  # repairs, loudly; the steps below would call it directly)
  export SYNTH_INSBUF ?= 0
  export ABC_DRIVER_CELL = $(firstword $(OCSEL_INV))
  export GPL_TIMING_DRIVEN = 0
  export DONT_BUFFER_PORTS = 1
endif
export PLATFORM_TCL = $(PLATFORM_DIR)/platform.tcl
export ABC_LOAD_IN_FF = 5
# no adder, latch or clock-gate cells (yet): Yosys maps those onto gates
export ADDER_MAP_FILE ?=

# ---- floorplan ----------------------------------------------------------------
export PLACE_SITE = $(OCSEL_SITE)
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = $(OCSEL_TAP)
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# ---- place / route ------------------------------------------------------------
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met4
export FILL_CELLS ?= $(OCSEL_FILLS)

# ---- parasitics, GDS, IR ------------------------------------------------------
export LAYER_PARASITICS_FILE = $(PLATFORM_DIR)/setRC.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/ocsel.lyt
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
