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

CELLS   := $(shell $(PYTHON) -m ocsel.library)
TIMED   := $(shell $(PYTHON) -m ocsel.library --timed)
LSDL    := $(shell $(PYTHON) -m ocsel.library --lsdl)
TAP     := ocsel__tapvpwrvgnd_1
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95

GDS     := $(CELLS:%=build/gds/%.gds)
SIGNOFF := $(CELLS:%=build/signoff/%/signoff.json)
LEFS    := $(CELLS:%=build/lef/%.lef)
LIBS    := $(CORNERS:%=build/lib/ocsel__%.lib)
LSDL_LIBS := $(CORNERS:%=build/lib/ocsel_lsdl__%.lib)

PKG_SRC    := $(wildcard ocsel/tech/*.py ocsel/cells/*.py) ocsel/draw.py ocsel/build.py ocsel/library.py
SIGNOFF_SRC:= $(wildcard ocsel/signoff/*.py) ocsel/spice.py $(wildcard flow/*.tcl)

.PHONY: all signoff signoff-gds views lib lsdl-lib report docs test clean tools
.DELETE_ON_ERROR:

all: signoff views block report | $(VENV)/.stamp

# ---- environment: pinned Python packages in a venv --------------------------
$(VENV)/.stamp: pyproject.toml requirements.lock
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip==23.2.1
	$(PY) -m pip install -q -r requirements.lock
	$(PY) -m pip install -q --no-deps -e .
	touch $@

tools:
	@for t in magic netgen klayout ngspice iverilog sta openroad; do \
	  command -v $$t >/dev/null || { echo "required tool '$$t' is not on PATH"; exit 1; }; done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "PDK_ROOT=$(PDK_ROOT) holds no $(PDK)"; exit 1; }

# ---- layout: all generators in one process; a GDS is rewritten only when its
# bytes change, so only changed cells are signed off again ---------------------
build/gds/.stamp: $(PKG_SRC) $(VENV)/.stamp
	$(PY) -m ocsel.build --all build/gds
	touch $@
$(GDS) $(LSDL:%=build/gds/%.gds): build/gds/.stamp ;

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
		ocsel/library.py | $(VENV)/.stamp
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

views: build/lib/ocsel.lef build/lib/ocsel_tech.tlef build/lib/openroad_read.ok $(LIBS) | $(VENV)/.stamp

# copy regenerated views into lib/ for committing (tests compare the two)
lib: views | $(VENV)/.stamp
	cp build/lib/ocsel.lef build/lib/ocsel_tech.tlef $(LIBS) lib/

# ---- reports -----------------------------------------------------------------
report: reports/signoff.md reports/block.md reports/adders.md | $(VENV)/.stamp
reports/block.md: block ocsel/block/report.py | $(VENV)/.stamp
	$(PY) -m ocsel.block.report $@.tmp && mv $@.tmp $@
# our adders beside the kit's hd cells (kit extractions go to $TMPDIR/ocsel_kit_ext, outside the tree)
ADDERS := ocsel__fa_1 ocsel__ha_1 ocsel__cmp42_1
reports/adders.md: $(ADDERS:%=build/signoff/%/signoff.json) $(wildcard ocsel/bench/*.py) ocsel/spice.py \
		ocsel/char/sim.py flow/magic_ext.tcl | tools $(VENV)/.stamp
	$(PY) -m ocsel.bench.adders --out $@
reports/signoff.md: $(SIGNOFF) ocsel/report.py | $(VENV)/.stamp
	$(PY) -m ocsel.report signoff $(CELLS) > $@.tmp && mv $@.tmp $@

docs: docs/cells.png | $(VENV)/.stamp
docs/cells.png: $(GDS) ocsel/gallery.py ocsel/render.py ocsel/signoff/mixed.py | $(VENV)/.stamp
	$(PY) -m ocsel.gallery build/gds $@

test: signoff views block | $(VENV)/.stamp
	$(PY) -m pytest -q

clean:
	rm -rf build

include flow/block.mk
