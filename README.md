# Ocsel

Ocsel is a SKY130 standard-cell library for arithmetic in limited switch dynamic logic (LSDL) and in static CMOS,
drawn by its own Python generators (on gdsfactory) on 3.33 um rows with a 0.48 um site of its own, and signed off
cell by cell with the kit's own tools: Magic full DRC and the kit's KLayout deck on cells framed by taps and in
abutment arrays, netgen LVS against hand-written schematics, ngspice on extracted netlists with parasitics against
each cell's Verilog model, LEF and Liberty views.

![the cells, between taps, second row mirrored](docs/cells.png)

## Set-up and use (a fresh `chip` machine)

```sh
make -j$(nproc)          # build and sign off the library, characterise it in full, write views and reports
make -j$(nproc) test     # build and sign off, check the committed Liberty, blocks, then the test suite (.ci/run)
```

The test command does not characterise the library in full (about 69500 s of ngspice, docs/adders.md): it re-simulates two
random table points of every timed cell at every corner of the committed `lib/` Liberty on this build's extracted
netlists, at 2 % (`make libcheck`, `ocsel.char.resim`), checks that `lib/` holds exactly the library's timed
cells with their areas (`ocsel.char.libcheck`; the LSDL files the same way, and that they were made at the cells' bias),
and builds the blocks from that checked Liberty. The first command characterises in full into `build/lib/`;
`make lib` copies that to `lib/` for committing, and once it exists `make test` also compares the two at 2 % (test_60).

The test command ends by printing the list of figures the library does not yet meet, `unmet.toml` (`make unmet`;
"unmet: none" when empty): each row names the figure, its limit, the value measured, the test that measures it and
the issue that will close it. The tests judge their figures against it (`tests/unmet_gate.py`): a failing figure
without its row fails, and so does a listed figure that passes again (remove the row). `make release` (tag
`v<version>` of pyproject.toml, version stamp in the header of every `lib/*.lib`) refuses while the list holds a row.
Under `CI=true` a skipped test counts as a failure, whatever its reason (`tests/ci_gate.py`), and no `OCSEL_TEST_*`
variable is read; outside CI each skip prints its reason.

The values the flow must use are stated once in `flow/spec.toml`: the PVT corner of every Liberty and LSDL bench, the
RC corner and the early/late derates each block timing corner uses (RC min/nom/max from the kit's
`sky130A.tech` extraction variants (lrlc), (), (hrhc)), each block's SDC values and the design limits. The code keeps
its own tables; `python -m ocsel.flowspec` (tests/test_05_spec.py) compares the SDC files, the STA corner table
(`ocsel/block/corners.tcl`), the generated `setRC_<rc>.tcl`, the Liberty headers and limits and the corner tables in
code with it and names each file and value that differs. Block STA runs at every corner with its own RC and derates
and gates setup, hold, slew, capacitance and fanout at each. Results are decided by counts, never by the clock
(ngspice's `stop after` points, fixed retries; a hang guard far above any real run fails loudly), every random draw
has a fixed seed (ORFS: `OR_SEED = 42`), and each run writes in its own folder below `build/`. The kit is named by
`$PDK` (default sky130A); a kit Ocsel is not written for is refused by name.

Both create `.venv/` with the pinned Python packages (`requirements.lock`, `pyproject.toml`) on first use; the EDA
tools (magic, netgen, klayout, ngspice, iverilog, sta, openroad) and the kit (`$PDK_ROOT/sky130A`, default
`/opt/pdk`) are used where the machine has them. A missing tool stops the build with its name; the system commands the flow
and OpenROAD-flow-scripts call (make, git, time, gawk, tcl, ...) are installed with apt-get by package name when
missing (`make tools`, as root). Neither command needs anything from `$HOME`.

| what | where |
|---|---|
| GDS of each cell (top cell = cell name) | `build/gds/<cell>.gds` |
| sign-off of each cell: arrays, DRC reports, LVS, simulation, XOR, `signoff.json` | `build/signoff/<cell>/` |
| extracted netlists (devices; +C; +RC) | `build/ext/<cell>/` |
| regenerated LEF (cells, technology) and Liberty | `build/lib/`; `make lib` copies them to `lib/` for committing |
| sign-off table (one row per cell, with the commit) | `reports/signoff.md` |
| ORFS platform (generated from `ocsel/tech` and the build) | `build/platform/` |
| blocks placed and routed on our cells, signed off (DRC, LVS, STA at three corners) | `build/block/<design>/`, report `reports/block.md` |
| test structures (ring oscillators): generated design folder, bench after extraction | `build/structures/<name>/`, report `build/structures/structures.md` (`make structures`; `make report` copies it to `reports/structures.md`) |
| picture of the cells | `docs/cells.png` (`make docs`) |

Sign off one GDS file, for example a damaged copy: `.venv/bin/python -m ocsel.signoff.run CELL --gds PATH --out DIR`
(or `make signoff-gds CELL=... GDS=...`). It exits 1 and names every failed step.

## Layout of the repository

| path | what |
|---|---|
| `ocsel/tech/` | layer map, every design-rule number (kit rule names), row template |
| `ocsel/family.py` | what a family is: variants, typed ports (role, LEF USE), kinds (sign-off bench, LEF class, characterisation plan, Liberty file, margin benches, cell or block flow) |
| `ocsel/cells/<family>.py` | one module per cell family (core, gates, seq, adders, lsdl): its variants, device plans (`PLANS`) and generator steps |
| `ocsel/structures/` | test structures (a kind of their own, built by the block flow): `ring.py` the ring oscillators; design folder, checks, bench after extraction, report |
| `ocsel/library.py` | the list of the families' variants every flow step iterates |
| `ocsel/draw.py`, `ocsel/stack.py`, `ocsel/devices.py` | drawing primitives; the column builder generators draw on; device plans |
| `ocsel/signoff/`, `flow/` | sign-off steps (Python and Magic Tcl) |
| `ocsel/views/`, `ocsel/char/` | LEF writers and checks; Liberty characterisation |
| `ocsel/block/`, `flow/platform/`, `flow/designs/`, `flow/block.mk` | OpenROAD-flow-scripts platform and the test blocks |
| `ocsel/lsdl/` | the LSDL benches' corners, decks and dynamic-node finder |
| `ocsel/studies/` | studies apart from the product code: LSDL sizing and margins, our adders beside the kit's |
| `cells/<cell>/` | hand-written schematic `<cell>.spice` and Verilog model `<cell>.v` (cells and structures) |
| `lib/`, `reports/`, `docs/` | committed views, generated reports, the template and design notes |
| `tests/` | tests numbered by tier (`tests/tiers.py`: 0x tech, 1x layout, 2x signoff, 4x views, 5x liberty, 6x libcheck, 7x blocks, 8x studies; `pytest -m <tier>`); `tests/cases/` inputs we write ourselves |

Adding a cell or a test structure: [docs/adding_a_cell.md](docs/adding_a_cell.md).

The row template is described in [docs/template.md](docs/template.md).

Cells today: `ocsel__tapvpwrvgnd_1`, `ocsel__fill_{1,2,4,8}`, `ocsel__inv_{1,2,4}`, `ocsel__buf_{1,2,4}`,
`ocsel__clkbuf_{2,4}`, `ocsel__tiehi_1`, `ocsel__tielo_1`, `ocsel__nand2_1`, `ocsel__nor2_1`, `ocsel__dfxtp_1`;
static arithmetic: `ocsel__fa_1` (28-transistor mirror full adder), `ocsel__ha_1` (half adder), `ocsel__cmp42_1`
(4:2 compressor of two mirror adders, routed inside the cell), measured beside the kit's hd adders in
[reports/adders.md](reports/adders.md) (design notes: [docs/adders.md](docs/adders.md));
LSDL latches (footed domino front end + latch, docs/lsdl.md, docs/lsdl_layout.md): `ocsel__lsdlinvm_1` (one-input
tree, minder), `ocsel__lsdlnand2m_1` (two-input tree, minder), `ocsel__lsdlinvk_1` (keeper), `ocsel__lsdlinvmsvt_1` (the one-input minder cell with an
nfet_01v8 tree instead of nfet_01v8_lvt: the flavour pair of the leakage study); the complex-output latches (two dynamic
nodes, an A-B tree and a C tree, with the NAND or NOR of the two built into the latch's predriver; docs/lsdl_complex.md,
measured beside a basic latch pair and a static gate in reports/lsdl_complex.md): `ocsel__lsdlaoi21m_1` (NAND form,
Q_N = !((A&B)|C), minders), `ocsel__lsdlnand3m_1` (NOR form, Q_N = !(A&B&C), minders), `ocsel__lsdlnand3k_1` (NOR form,
keepers); Q_N is the complement of the latch function sampled at the rising clock; the minder/keeper bias VBIAS is a met2
pin across the cell, operated at VPWR - 0.5 V (basic minder latches), VPWR - 0.6 V (complex-output minder latches) and
VPWR - 0.7 V (keeper reference) by every view and bench (`ocsel/cells/lsdl.py`, docs/lsdl.md).
Liberty at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 in `lib/`; the LSDL latches' clocked view is in its own
files `lib/ocsel_lsdl__<corner>.lib` (`make lsdl-lib`, docs/lsdl_liberty.md; the basic latches at every corner, the complex-output latches not yet: three rows of
unmet.toml; `make
libcheck` re-simulates them as it does the main Liberty), kept apart so that synthesis never maps a flip-flop onto a latch. Their margin benches:
`make lsdl-margins` (full sweep, reports/lsdl_latch.md; docs/lsdl_margins.md), a reduced sweep runs in `make test`.
The complex-output latches beside a basic latch pair + static nand2_1/nor2_1: `make lsdl-complex` (a study, not in
`all`/`test`; reports/lsdl_complex.md, docs/lsdl_complex.md).
