# Ocsel: one graph from generator source to every view and report.
#   make          build every cell, sign each off, write the views and reports
#   make test     the same, then the test suite (what CI runs)
# Parallel and incremental: make -j$(nproc).  Build products go to build/.

SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK      ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow

# the cell lists come from the library (ocsel/library.py: the families' variants),
# written by the venv's Python into build/library.mk; make reads it again once
# it is written.  An empty list is an error, never a build of nothing: the
# writer refuses it (and make stops), so a stale list is never read twice.
LIBRARY_SRC := ocsel/library.py ocsel/family.py $(wildcard ocsel/cells/*.py ocsel/structures/*.py)
# what the cells (not the test structures) are made from: the cell flow's steps depend on this
CELL_SRC    := ocsel/library.py ocsel/family.py ocsel/devices.py $(wildcard ocsel/cells/*.py)
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include build/library.mk
endif
build/library.mk: $(LIBRARY_SRC) | $(VENV)/.stamp
	@mkdir -p build
	$(PY) -m ocsel.library --make > $@.tmp && mv $@.tmp $@
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95

GDS     := $(CELLS:%=build/gds/%.gds)
SIGNOFF := $(CELLS:%=build/signoff/%/signoff.json)
LEFS    := $(CELLS:%=build/lef/%.lef)
LIBS    := $(CORNERS:%=build/lib/ocsel__%.lib)
LSDL_LIBS := $(CORNERS:%=build/lib/ocsel_lsdl__%.lib)

PKG_SRC    := $(wildcard ocsel/tech/*.py) $(CELL_SRC) ocsel/draw.py ocsel/stack.py ocsel/build.py
# the cell sign-off's code (not the sign-off report, nor the tests' GDS damager)
SIGNOFF_SRC:= $(filter-out ocsel/signoff/table.py ocsel/signoff/cell_damage.py,$(wildcard ocsel/signoff/*.py)) \
              ocsel/spice.py $(wildcard flow/*.tcl)

.PHONY: all signoff signoff-gds lefviews views libcheck lib lsdl-lib report docs test clean tools release unmet
.DELETE_ON_ERROR:

all: signoff views block structures report | $(VENV)/.stamp

# ---- environment: pinned Python packages in a venv --------------------------
$(VENV)/.stamp: pyproject.toml requirements.lock | tools
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip==23.2.1
	$(PY) -m pip install -q -r requirements.lock
	$(PY) -m pip install -q --no-deps -e .
	touch $@

# system commands the flow and ORFS call, as command:Debian package.  A missing
# one is installed by name with apt-get (as root; otherwise the build stops
# naming the packages).  The EDA tools and the kit are the machine's own (not
# Debian's builds): a missing one stops the build with its name.
APT_TOOLS := make:make git:git /usr/bin/time:time awk:gawk sed:sed stdbuf:coreutils nproc:coreutils \
             tclsh:tcl find:findutils xargs:findutils
EDA_TOOLS := magic netgen klayout ngspice iverilog vvp sta openroad yosys
tools:
	@miss=""; for p in $(APT_TOOLS); do command -v $${p%%:*} >/dev/null || miss="$$miss $${p##*:}"; done; \
	if [ -n "$$miss" ]; then \
	  if [ "$$(id -u)" != 0 ]; then echo "missing Debian packages:$$miss (apt-get install them as root)"; exit 1; fi; \
	  echo "apt-get install$$miss"; apt-get update -q >/dev/null && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $$miss >/dev/null || exit 1; fi
	@for t in $(EDA_TOOLS); do \
	  command -v $$t >/dev/null || { echo "required tool '$$t' is not on PATH"; exit 1; }; done
	@$(PYTHON) -m ocsel.spice >/dev/null   # the kit $(PDK) in $(PDK_ROOT), or an error naming it

# ---- device plans: every generated cell's plan (PLANS of its family module)
# against its hand schematic, before any flow step -----------------------------
build/plans.ok: $(CELL_SRC) $(foreach c,$(CELLS),cells/$(c)/$(c).spice) | $(VENV)/.stamp
	$(PY) -m ocsel.devices
	touch $@

# ---- layout: all generators in one process; a GDS is rewritten only when its
# bytes change, so only changed cells are signed off again ---------------------
build/gds/.stamp: $(PKG_SRC) build/plans.ok $(VENV)/.stamp
	$(PY) -m ocsel.build --all build/gds
	touch $@
$(GDS): build/gds/.stamp ;

# ---- per-cell sign-off: DRC x2 on framed and abutted arrays, extraction, LVS,
# simulation against the Verilog model, XOR against the kit --------------------
.SECONDEXPANSION:
build/signoff/%/signoff.json: build/gds/%.gds build/gds/$(TAP).gds cells/$$*/$$*.spice cells/$$*/$$*.v $(SIGNOFF_SRC) | tools $(VENV)/.stamp
	$(PY) -m ocsel.signoff.run $* --gds $< --out build/signoff/$* --ext-dir build/ext/$*

# every cell next to every other kind of cell, both row orientations
build/signoff/mixed/mixed.json: $(GDS) $(SIGNOFF_SRC) | tools $(VENV)/.stamp
	$(PY) -m ocsel.signoff.mixed build/gds build/signoff/mixed

signoff: $(SIGNOFF) build/signoff/mixed/mixed.json | $(VENV)/.stamp

# sign off any GDS file as a given cell:  make signoff-gds CELL=ocsel__inv_1 GDS=path.gds
signoff-gds: build/gds/$(TAP).gds | tools $(VENV)/.stamp
	@test -n "$(CELL)" -a -n "$(GDS)" || { echo "usage: make signoff-gds CELL=<cell> GDS=<file.gds>"; exit 2; }
	$(PY) -m ocsel.signoff.run $(CELL) --gds $(GDS) --out build/signoff-gds/$(CELL)

# ---- views -------------------------------------------------------------------
build/lef/%.lef: build/gds/%.gds build/signoff/%/signoff.json $(wildcard ocsel/views/*.py) | $(VENV)/.stamp
	@mkdir -p build/lef
	$(PY) -m ocsel.views.lef $* $< $@
	$(PY) -m ocsel.views.lefcheck $* $< $@

build/lib/ocsel.lef: $(LEFS) | $(VENV)/.stamp
	@mkdir -p build/lib
	$(PY) -m ocsel.views.lef --merge $@ $^

build/lib/ocsel_tech.tlef: $(wildcard ocsel/views/*.py) ocsel/tech/rules.py ocsel/tech/row.py | $(VENV)/.stamp
	@mkdir -p build/lib
	$(PY) -m ocsel.views.techlef $@

# all corners in one characterisation run (one pool of ngspice processes)
build/lib/.libs.stamp: $(TIMED:%=build/signoff/%/signoff.json) $(wildcard ocsel/char/*.py) ocsel/spice.py \
		$(foreach c,$(TIMED),cells/$(c)/$(c).spice) | $(VENV)/.stamp
	@mkdir -p build/lib
	$(PY) -m ocsel.char --cells $(subst $(eval) ,$(comma),$(TIMED)) --netlist-dir build/ext \
	  --corner-name $(subst $(eval) ,$(comma),$(CORNERS)) --out 'build/lib/ocsel__{corner}.lib'
	touch $@
$(LIBS): build/lib/.libs.stamp ;

comma := ,

# the LSDL latches' own Liberty (docs/lsdl_liberty.md), from the extracted
# netlists; kept out of `all` and `test` for now.  Not in the main Liberty:
# Yosys' dfflibmap would map flip-flops onto them.  At most LSDL_JOBS ngspice.
LSDL_JOBS ?= 3
build/lib/.lsdl_libs.stamp: $(LSDL:%=build/signoff/%/signoff.json) $(wildcard ocsel/char/*.py) ocsel/spice.py \
		$(CELL_SRC) | $(VENV)/.stamp
	@mkdir -p build/lib
	$(PY) -m ocsel.char --cells $(subst $(eval) ,$(comma),$(LSDL)) --netlist-dir build/ext \
	  --lib-prefix ocsel_lsdl --jobs $(LSDL_JOBS) --work build/char_lsdl \
	  --corner-name $(subst $(eval) ,$(comma),$(CORNERS)) --out 'build/lib/ocsel_lsdl__{corner}.lib'
	touch $@
$(LSDL_LIBS): build/lib/.lsdl_libs.stamp ;

# copy into lib/ for committing
lsdl-lib: $(LSDL_LIBS) | $(VENV)/.stamp
	cp $(LSDL_LIBS) lib/
# OpenROAD must read the technology and cell LEFs without a warning
build/lib/openroad_read.ok: build/lib/ocsel_tech.tlef build/lib/ocsel.lef | $(VENV)/.stamp
	$(PY) -m ocsel.views.orcheck $^ && touch $@

lefviews: build/lib/ocsel.lef build/lib/ocsel_tech.tlef build/lib/openroad_read.ok | $(VENV)/.stamp
views: lefviews $(LIBS) | $(VENV)/.stamp

# ---- the committed Liberty checked against this build ------------------------
# A full characterisation (above) takes hours of ngspice on two cores; the test
# graph instead re-simulates LIBCHECK_SEEDS random table points of every timed
# cell at every corner of lib/ on this build's extracted netlists (the
# characteriser's own jobs, ocsel.char.resim, 2 %), and the block is built from
# the checked copies.  `make lib` regenerates lib/ in full; test_60 compares
# the two whenever build/lib holds a full run.
LIBCHECK_SEEDS ?= 0 1
CHECKED := $(CORNERS:%=build/libcheck/ocsel__%.lib)
# the LSDL latches' Liberty (lib/ocsel_lsdl__<corner>.lib) the same way: resim
# also checks that the file was made at the cells' bias (its BIAS header
# line), and libcheck that it holds exactly the LSDL cells (none missing)
# (each point: the CLK->Q runs of every data pin, a setup and a hold bisection)
LSDL_CHECKED := $(CORNERS:%=build/libcheck/ocsel_lsdl__%.lib)
# $(1) library prefix (lib/$(1)__<corner>.lib), $(2) its folder below
# build/libcheck ("" or "lsdl/"), $(3) corner, $(4) cell (libcopy: the cells);
# each rule (one cell at one corner, run in parallel) works in its own folder
define libcheck_rule
build/libcheck/$(2)$(3)/$(4).ok: build/signoff/$(4)/signoff.json lib/$(1)__$(3).lib $(wildcard ocsel/char/*.py) ocsel/spice.py $(CELL_SRC) | $(VENV)/.stamp
	@mkdir -p build/libcheck/$(2)$(3)
	for s in $(LIBCHECK_SEEDS); do $(PY) -m ocsel.char.resim lib/$(1)__$(3).lib $(4) --seed $$$$s \
	  --tol 0.02 --netlist-dir build/ext --work build/libcheck/work/$(2)$(3)/$(4) || exit 1; done > $$@.log
	mv $$@.log $$@
endef
define libcopy_rule
build/libcheck/$(1)__$(3).lib: lib/$(1)__$(3).lib $(4:%=build/libcheck/$(2)$(3)/%.ok) | $(VENV)/.stamp
	$(PY) -m ocsel.char.libcheck $$< --cells $(subst $(eval) ,$(comma),$(4)) --copy $$@
endef
$(foreach c,$(CORNERS),$(foreach x,$(TIMED),$(eval $(call libcheck_rule,ocsel,,$(c),$(x)))))
$(foreach c,$(CORNERS),$(foreach x,$(LSDL),$(eval $(call libcheck_rule,ocsel_lsdl,lsdl/,$(c),$(x)))))
$(foreach c,$(CORNERS),$(eval $(call libcopy_rule,ocsel,,$(c),$(TIMED))))
$(foreach c,$(CORNERS),$(eval $(call libcopy_rule,ocsel_lsdl,lsdl/,$(c),$(LSDL))))
libcheck: $(CHECKED) $(LSDL_CHECKED)

# copy regenerated views into lib/ for committing (tests compare the two)
lib: views | $(VENV)/.stamp
	cp build/lib/ocsel.lef build/lib/ocsel_tech.tlef $(LIBS) lib/

# ---- reports -----------------------------------------------------------------
report: reports/signoff.md reports/block.md reports/adders.md reports/structures.md | $(VENV)/.stamp
reports/block.md: block ocsel/block/summary.py | $(VENV)/.stamp
	$(PY) -m ocsel.block.summary $@.tmp && mv $@.tmp $@
# our adders beside the kit's hd cells (kit extractions go to build/bench/kit_ext, never committed)
ADDERS := ocsel__fa_1 ocsel__ha_1 ocsel__cmp42_1
ADDERS_SRC := ocsel/studies/adders_vs_kit.py ocsel/studies/kit_cells.py ocsel/studies/transition_walk.py
reports/adders.md: $(ADDERS:%=build/signoff/%/signoff.json) $(ADDERS_SRC) ocsel/spice.py \
		ocsel/char/arcs.py flow/magic_ext.tcl | tools $(VENV)/.stamp
	$(PY) -m ocsel.studies.adders_vs_kit --out $@ --scratch build/bench/kit_ext --workdir build/bench/adders
reports/signoff.md: $(SIGNOFF) ocsel/signoff/table.py | $(VENV)/.stamp
	$(PY) -m ocsel.signoff.table signoff $(CELLS) > $@.tmp && mv $@.tmp $@

docs: docs/cells.png | $(VENV)/.stamp
docs/cells.png: $(GDS) ocsel/gallery.py ocsel/render.py ocsel/signoff/mixed.py | $(VENV)/.stamp
	$(PY) -m ocsel.gallery build/gds $@

# the suite, then the list of figures not yet met, always last (unmet.toml)
test: signoff lefviews libcheck block structures lsdl-margins-ci | $(VENV)/.stamp
	@rc=0; $(PY) -m pytest -q || rc=$$?; $(PY) -m ocsel.unmet || { [ $$rc -ne 0 ] || rc=2; }; exit $$rc

unmet: | $(VENV)/.stamp
	@$(PY) -m ocsel.unmet

# tag vVERSION (pyproject.toml) and stamp it into the headers of lib/*.lib;
# refused while unmet.toml holds a row or the tree is not clean
release: | $(VENV)/.stamp
	$(PY) -m ocsel.release

clean:
	rm -rf build

# ---- LSDL latch margins (benches 1-7 of the LSDL issue; the reduced sweep is in `test`) --
#   make lsdl-margins      full sweep -> build/lsdl/*.json|png -> reports/lsdl_latch.md
#   make lsdl-margins-ci   reduced sweep -> build/lsdl-ci/
# On the extracted netlists of the layouts' sign-off (build/ext/<cell>/), the
# dynamic node found by connectivity (ocsel.lsdl.nodes).  LSDL_VIEW=schematic
# runs the hand schematics instead (dyn by name).
LSDL_CELLS := $(MARGINS)
LSDL_VIEW  ?= extracted
ifeq ($(LSDL_VIEW),extracted)
LSDL_NET    = build/ext/$(1)/$(1).rc.spice
LSDL_FILES := $(LSDL_CELLS:%=build/signoff/%/signoff.json)
LSDL_FIND   = $(PY) -m ocsel.lsdl.nodes $(foreach c,$(LSDL_CELLS),$(c)=$(call LSDL_NET,$(c)))
LSDL_NODES  = $$($(LSDL_FIND))
LSDL_PRE    = $(LSDL_FIND) >/dev/null &&
else
LSDL_NET    = cells/$(1)/$(1).spice
LSDL_FILES := $(foreach c,$(LSDL_CELLS),$(call LSDL_NET,$(c)))
LSDL_NODES  =
LSDL_PRE    =
endif
LSDL_ARGS   = $(foreach c,$(LSDL_CELLS),--netlist $(c)=$(call LSDL_NET,$(c))) $(LSDL_NODES)
LSDL_SRC   := $(wildcard ocsel/lsdl/*.py) ocsel/studies/lsdl_margins.py ocsel/studies/lsdl_margins_report.py \
              ocsel/spice.py
.PHONY: lsdl-margins lsdl-margins-ci

# exit status 3 = some bench failed: the report is still written, the target then fails
build/lsdl/.full.stamp: $(LSDL_SRC) $(LSDL_FILES) | $(VENV)/.stamp
	@mkdir -p build/lsdl && rm -f build/lsdl/FAILED
	$(LSDL_PRE) $(PY) -m ocsel.studies.lsdl_margins --full $(LSDL_ARGS) --out build/lsdl; rc=$$?; \
	  if [ $$rc -eq 3 ]; then touch build/lsdl/FAILED; elif [ $$rc -ne 0 ]; then exit $$rc; fi
	touch $@
reports/lsdl_latch.md: build/lsdl/.full.stamp ocsel/studies/lsdl_margins_report.py | $(VENV)/.stamp
	$(PY) -m ocsel.studies.lsdl_margins_report --in build/lsdl --out $@
lsdl-margins: reports/lsdl_latch.md
	@test ! -e build/lsdl/FAILED || { echo "LSDL margins: some bench FAILED (reports/lsdl_latch.md)"; exit 1; }

# the reduced sweep runs in the test graph; tests/test_87 reads its results
# (exit status 3, a failing bench, is left for the test to report)
lsdl-margins-ci: build/lsdl-ci/.stamp
build/lsdl-ci/.stamp: $(LSDL_SRC) $(LSDL_FILES) | $(VENV)/.stamp
	@mkdir -p build/lsdl-ci && rm -f build/lsdl-ci/*.json
	$(LSDL_PRE) $(PY) -m ocsel.studies.lsdl_margins --ci $(LSDL_ARGS) --out build/lsdl-ci; rc=$$?; \
	  if [ $$rc -ne 0 ] && [ $$rc -ne 3 ]; then exit $$rc; fi
	$(PY) -m ocsel.studies.lsdl_margins_report --in build/lsdl-ci --out build/lsdl-ci/lsdl_latch.md
	touch $@

include flow/block.mk

# ---- LSDL complex-output latches beside a basic latch pair + static gate (issue 13) --
#   make lsdl-complex   -> build/lsdl-complex/{compare,size,keepers}.json -> reports/lsdl_complex.md
# A study (docs/lsdl_complex.md): not in `all` or `test`.  Each part is its own
# target, rerun only when its inputs change; the parts run one after the other
# (order-only chain), each with at most OCSEL_LSDL_PROCS ngspice processes.
# On the extracted netlists of every cell involved (the dynamic nodes found by
# connectivity by the study itself); LSDL_VIEW=schematic: the hand schematics.
LSDL_COMPLEX       := ocsel__lsdlaoi21m_1 ocsel__lsdlnand3m_1 ocsel__lsdlnand3k_1
LSDL_COMPLEX_CELLS := $(LSDL_COMPLEX) ocsel__lsdlnand2m_1 ocsel__lsdlinvm_1 ocsel__nand2_1 ocsel__nor2_1 ocsel__inv_1
LSDL_COMPLEX_SRC   := ocsel/studies/lsdl_complex.py ocsel/studies/lsdl_margins.py $(wildcard ocsel/lsdl/*.py) \
                      ocsel/spice.py ocsel/cells/lsdl.py
LSDL_COMPLEX_SCHEM  = $(foreach c,$(1),cells/$(c)/$(c).spice)
ifeq ($(LSDL_VIEW),extracted)
LSDL_COMPLEX_NET    = build/ext/$(1)/$(1).rc.spice
LSDL_COMPLEX_DEP    = $(foreach c,$(1),build/signoff/$(c)/signoff.json)
else
LSDL_COMPLEX_NET    = cells/$(1)/$(1).spice
LSDL_COMPLEX_DEP    = $(call LSDL_COMPLEX_SCHEM,$(1))
endif
LSDL_COMPLEX_RUN    = $(PY) -m ocsel.studies.lsdl_complex --out build/lsdl-complex --report none \
                      $(foreach c,$(LSDL_COMPLEX_CELLS),--netlist $(c)=$(call LSDL_COMPLEX_NET,$(c)))
.PHONY: lsdl-complex
lsdl-complex: reports/lsdl_complex.md
build/lsdl-complex/compare.json: $(LSDL_COMPLEX_SRC) $(call LSDL_COMPLEX_DEP,$(LSDL_COMPLEX_CELLS)) | $(VENV)/.stamp
	@mkdir -p build/lsdl-complex
	$(LSDL_COMPLEX_RUN) --compare
build/lsdl-complex/size.json: $(LSDL_COMPLEX_SRC) $(call LSDL_COMPLEX_SCHEM,$(LSDL_COMPLEX)) \
                              | build/lsdl-complex/compare.json $(VENV)/.stamp
	$(LSDL_COMPLEX_RUN) --size
build/lsdl-complex/keepers.json: $(LSDL_COMPLEX_SRC) $(call LSDL_COMPLEX_SCHEM,ocsel__lsdlaoi21m_1 ocsel__lsdlnand3k_1) \
                                 $(call LSDL_COMPLEX_DEP,ocsel__lsdlnand3k_1) | build/lsdl-complex/size.json $(VENV)/.stamp
	$(LSDL_COMPLEX_RUN) --keepers
reports/lsdl_complex.md: build/lsdl-complex/compare.json build/lsdl-complex/size.json \
                         build/lsdl-complex/keepers.json ocsel/studies/lsdl_complex.py | $(VENV)/.stamp
	$(PY) -m ocsel.studies.lsdl_complex --out build/lsdl-complex --report-only --report $@
