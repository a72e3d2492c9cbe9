"""Test structures: generated from parameters, placed and routed by the block
flow (not the cell flow), signed off like the blocks, each with its own bench.

A structure family module (ocsel/structures/<family>.py) declares its variants
with a kind of flow "block" (the STRUCTURE kind of ocsel/family.py, with the
family's bench as its sim) and provides:

  generator(name, sites, **params)  the structural Verilog netlist of Ocsel cells
  sdc(cell)                         the block's constraints (how STA treats it)
  DESIGN                            ORFS settings of its design folder
  BENCH_CORNERS                     the corners of its bench after extraction

design.py writes the design folder build/structures/<name>/ from these (there
is no hand-kept copy under flow/designs/); check.py compares the netlist with the
hand views cells/<name>/<name>.{spice,v}; measure.py extracts the routed block and
runs the family's bench; structure_report.py writes the report (build/structures/structures.md,
copied to reports/structures.md by make report).
"""
