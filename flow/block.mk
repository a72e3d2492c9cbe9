# Block flow on Ocsel cells: included from the main Makefile, which provides
# PY, PDK_ROOT, FLOW_HOME (OpenROAD-flow-scripts' flow/ folder), LIBS, GDS and
# the `views` target.
#   make block            platform, every design the library can build: ORFS
#                         place and route, then sign-off (DRC x2, LVS, STA, cell use)
#   make block-<design>   one design; stops naming the cells the library lacks
#   make block-report     the above, then $(BLOCK_REPORT)
#   make structures       the library's test structures (library.STRUCTURES, built
#                         by `make block` like the designs of flow/designs/, their
#                         design folders generated into build/structures/<name>/):
#                         each one's bench after extraction, then reports/structures.md
# BLOCK_CORES=n sets ORFS's NUM_CORES (default: nproc, at most 4).
# Products: build/platform/ (the platform ORFS reads), build/block/<design>/
# (orfs/ work tree, flow.log, flow.json, signoff/, block.png).

BLOCK_REPORT ?= build/block/block.md
BLOCK_CORES  ?=
BLOCK_PY_SRC := $(wildcard ocsel/block/*.py ocsel/block/*.tcl) ocsel/signoff/lvs.py ocsel/signoff/kdrc.py \
                ocsel/signoff/run.py flow/magic_drc.tcl ocsel/structures/check.py
# a test structure's design folder is written from these (ocsel.structures.design)
STRUCTURE_SRC := $(wildcard ocsel/structures/*.py) ocsel/family.py ocsel/library.py

.PHONY: block block-report block-check-env structures

block-check-env:
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME='$(FLOW_HOME)' holds no OpenROAD-flow-scripts Makefile"; exit 1; }
	@for t in openroad yosys sta magic netgen klayout; do \
	  command -v $$t >/dev/null || { echo "required tool '$$t' is not on PATH"; exit 1; }; done

# the platform: static files of flow/platform/ plus those derived from the build
build/platform/.stamp: build/lib/ocsel.lef build/lib/ocsel_tech.tlef $(CHECKED) \
                       $(GDS) $(wildcard flow/platform/*) ocsel/block/platform.py | lefviews $(VENV)/.stamp
	$(PY) -m ocsel.block.platform build --liberty build/libcheck
	touch $@

# place and route one design (from scratch: ORFS reruns every stage anyway
# when the netlist is fed in, notes G3)
.SECONDEXPANSION:
build/block/%/flow.json: build/platform/.stamp $$(wildcard flow/designs/$$*/*) flow/designs/common.mk \
                         ocsel/block/flow.py ocsel/block/designs.py ocsel/block/sampler.py \
                         $$(if $$(filter $$*,$$(STRUCTURES)),$$(STRUCTURE_SRC)) | block-check-env $(VENV)/.stamp
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) $(PY) -m ocsel.block.flow $* $(if $(BLOCK_CORES),--cores $(BLOCK_CORES))

# sign off the routed block; signoff/signoff.json stays for the report when it fails
# (a test structure is also compared with its hand schematic cells/<name>/<name>.spice)
build/block/%/signoff.ok: build/block/%/flow.json $(BLOCK_PY_SRC) $$(wildcard cells/$$*/$$*.spice) \
                          | block-check-env $(VENV)/.stamp
	PDK_ROOT=$(PDK_ROOT) $(PY) -m ocsel.block.signoff $*
	touch $@

block-%: build/block/%/signoff.ok ;
# reached only through pattern rules: keep them (make would delete them as intermediates)
.PRECIOUS: build/block/%/flow.json build/block/%/signoff.ok

# every design whose cells the library has (the others are named on stderr)
block: build/platform/.stamp | $(VENV)/.stamp
	+@ready="$$($(PY) -m ocsel.block.designs ready build)" && \
	  $(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) $$(for d in $$ready; do echo build/block/$$d/signoff.ok; done)

block-report: block | $(VENV)/.stamp
	$(PY) -m ocsel.block.summary $(BLOCK_REPORT)

# ---- test structures: the bench after extraction of each routed structure ----
# (ocsel.structures.measure: Magic extraction with parasitic capacitance, the
# family's bench at its corners with ngspice, one thread per run, at most 3
# runs at a time; the Liberty estimate reads the committed lib/)
STRUCTURE_BENCH := $(STRUCTURES:%=build/structures/%/bench/bench.json)
build/structures/%/bench/bench.json: build/block/%/signoff.ok $(STRUCTURE_SRC) ocsel/block/magic_ext.tcl \
                                     ocsel/spice.py cells/$$*/$$*.v $(wildcard lib/ocsel__*.lib) | tools $(VENV)/.stamp
	PDK_ROOT=$(PDK_ROOT) $(PY) -m ocsel.structures.measure $*
.PRECIOUS: build/structures/%/bench/bench.json

# the report of this build (the test graph reads it); `make report` copies it to
# reports/structures.md for committing
build/structures/structures.md: $(STRUCTURE_BENCH) ocsel/structures/structure_report.py | $(VENV)/.stamp
	$(PY) -m ocsel.structures.structure_report $@.tmp $(STRUCTURES) && mv $@.tmp $@
# The benches run in a make of their own once `block` (whose own make routes and
# signs off every design, the structures among them) is done: this make never
# builds a block's files itself, so no block is routed by two makes at once.
# (STRUCTURES comes from build/library.mk, which `ocsel.library --make` refuses to write empty)
structures: block | $(VENV)/.stamp
	+@$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) build/structures/structures.md
reports/structures.md: structures
	cp build/structures/structures.md $@

