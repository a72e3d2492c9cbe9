# Settings every Ocsel block design shares; included by flow/designs/<design>/config.mk.
# OCSEL_BUILD (the repo's build/) is passed in by flow/block.mk.
OCSEL_BUILD ?= $(abspath $(OCSEL_DESIGN_DIR)/../../../build)
export OCSEL_BUILD

export PLATFORM     = ocsel
export PLATFORM_DIR = $(OCSEL_BUILD)/platform
export WORK_HOME   ?= $(OCSEL_BUILD)/block/$(notdir $(OCSEL_DESIGN_DIR))/orfs

# protected instances (PROTECT_INSTANCES / PROTECT_CELL_PATTERNS) are marked
# dont_touch before floorplan; the resizer of this OpenROAD does not fully
# honour dont_touch (ODB-0370/0373, /work/shared/notes G4), so the timing
# repairs that would touch them are off.  Our blocks are small and slow-clocked.
export PRE_FLOORPLAN_TCL       = $(PLATFORM_DIR)/protect_cells.tcl
export SKIP_PIN_SWAP           = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export TNS_END_PERCENT         = 100
# a fixed seed for the detailed router (ORFS passes it as -or_seed): no route
# depends on a draw.  Set with `=`, so an OR_SEED in the environment cannot change it.
export OR_SEED = 42
# global placement with 7-8 threads is ten times slower on these machines (G2)
export NUM_CORES ?= $(shell n=$$(nproc); echo $$(( n > 4 ? 4 : n )))
