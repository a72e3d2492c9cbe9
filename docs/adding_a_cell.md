# Adding a cell or a test structure

Every cell and every test structure is a *variant* of a *family*. A family is one module that declares
its variants, their typed ports, their device plans and their kind (ocsel/family.py says what each of
these is). Every flow step iterates `ocsel/library.py`, which is only the list of the families, and asks
the variant and its kind what to do. There is no name table, site table or kind switch anywhere else.

## A new cell in an existing family (for example a new LSDL latch)

1. **The family module** `ocsel/cells/<family>.py`:
   - add the variant to `FAMILY`. For an LSDL latch this is one line,
     `_latch("ocsel__lsdl<what>_1", sites, tree, form, vt)`. In general it is
     `cell(name, sites, generator, ports, params={...}, function=..., seq=...)`.
     Each port names its role, so nothing is guessed from names or positions:
     - `IN("A")`, `OUT("Y")`: data;
     - `CLOCK("CLK")`: the clock;
     - `BIAS("VBIAS")`: an analog level, LEF USE ANALOG;
     - the rails and wells are added by the family.
   - add its device plan to `PLANS`: one row per transistor, named as in the hand schematic
     (name, model, W, L, d, g, s, b). The generator takes every width from this table. Nothing else in
     the repository holds the cell's sizes.
   - only if the generator cannot draw the new parameters yet: extend its steps in the same module
     (`_place`, `_wire`, `_pins`, ... on the `Builder` of ocsel/stack.py, through its public hooks).
     Every rule number comes from `ocsel/tech/rules.py`; tests/test_02_rules.py refuses a stray one.
2. **The hand views** `cells/<cell>/<cell>.spice` (the schematic, devices named as the plan's rows) and
   `cells/<cell>/<cell>.v` (the Verilog model).
3. **A test** of what is new about the cell, in the family's test file (for the LSDL latches
   tests/test_12_lsdl_cells.py and the benches' tests). The tier tests pick the cell up from the
   library by themselves:
   - test_03: the plan against the hand schematic;
   - test_10: grid and width;
   - test_20: sign-off;
   - test_40: LEF;
   - test_60/61: Liberty;
   - test_87: LSDL margins.

Then `make -j$(nproc)` signs the cell off and writes its LEF. `make lib` (or `make lsdl-lib` for an LSDL
latch) characterises it, and the regenerated `lib/` is committed. These views are generated files, not
edits.

A new family is one more module `ocsel/cells/<family>.py` ending in `FAMILY = Family(name, kind, [...])`,
plus one entry in `library.FAMILIES`. A new kind of cell (a new sign-off bench, LEF class or
characterisation plan) is a new `Kind` in ocsel/family.py, naming the functions that do the work.

## A new test structure (for example another ring oscillator)

1. **The family module** `ocsel/structures/<family>.py`: add the variant to `FAMILY`, for example
   `cell("ring_inv20", 0, ring, (IN("EN"), OUT("OUT")), params={"stages": 20})`. For a new structure
   family the module provides:
   - a generator that returns the structural Verilog of Ocsel cells;
   - `sdc(cell)`, `DESIGN` (ORFS settings) and `BENCH_CORNERS`;
   - a kind: `STRUCTURE` with the family's bench after extraction as its `sim`.

   See ocsel/structures/__init__.py and ring.py. A new family also needs a `[structure_sdc.<family>]`
   table in flow/spec.toml: the flow spec states the SDC of every family once.
2. **The hand views** `cells/<name>/<name>.spice` (the structure as instances of our cells' subckts; the
   routed block is LVS'd against it) and `cells/<name>/<name>.v` (its behavioural model).
3. **A test** of what the new variant shows. The family's tests in tests/test_75_structures.py run on
   every variant of the family:
   - the netlist against the hand schematic and in iverilog against the model;
   - block sign-off with hand LVS;
   - the bench after extraction at tt and ss;
   - the report.

`make block` places and routes it (its design folder is written from the family module into
`build/structures/<name>/`), `make structures` measures it, and `make test` runs both. Nothing under
flow/designs/ is written by hand for a structure.

## Files a new variant touches

| | cell | structure |
|---|---|---|
| family module | `ocsel/cells/<family>.py` (`FAMILY`, `PLANS`) | `ocsel/structures/<family>.py` (`FAMILY`) |
| hand views | `cells/<cell>/<cell>.{spice,v}` | `cells/<name>/<name>.{spice,v}` |
| its test | the family's test file | tests/test_75_structures.py |
| generated, committed | `lib/*.lef`, `lib/*.lib`, `reports/*.md` (make targets) | `reports/structures.md` (make structures) |
