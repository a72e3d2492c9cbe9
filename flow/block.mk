# Block flow on Ocsel cells: included from the main Makefile, which provides
# PY, PDK_ROOT, FLOW_HOME (OpenROAD-flow-scripts' flow/ folder), LIBS, GDS and
# the `views` target.
#   make block            platform, every design the library can build: ORFS
#                         place and route, then sign-off (DRC x2, LVS, STA, cell use)
#   make block-<design>   one design; stops naming the cells the library lacks
#   make block-report     the above, then $(BLOCK_REPORT)
# BLOCK_CORES=n sets ORFS's NUM_CORES (default: nproc, at most 4).
# Products: build/platform/ (the platform ORFS reads), build/block/<design>/
# (orfs/ work tree, flow.log, flow.json, signoff/, block.png).

BLOCK_REPORT ?= build/block/block.md
BLOCK_CORES  ?=
BLOCK_PY_SRC := $(wildcard ocsel/block/*.py ocsel/block/*.tcl) ocsel/signoff/lvs.py ocsel/signoff/kdrc.py \
                ocsel/signoff/run.py flow/magic_drc.tcl

.PHONY: block block-report block-check-env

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
                         ocsel/block/flow.py ocsel/block/designs.py ocsel/block/sampler.py | block-check-env $(VENV)/.stamp
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) $(PY) -m ocsel.block.flow $* $(if $(BLOCK_CORES),--cores $(BLOCK_CORES))

# sign off the routed block; signoff/signoff.json stays for the report when it fails
build/block/%/signoff.ok: build/block/%/flow.json $(BLOCK_PY_SRC) | block-check-env $(VENV)/.stamp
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
