"""LSDL (limited switch dynamic logic) latches: schematic-level benches.

Schematic only (issue 5 preparation): these cells are NOT in ocsel/library.py
and have no layout yet.  Modules:

  corners  the one corner table every LSDL bench uses
  bench    netlist loading (size overrides, tree flavour) and the decks
  size     python -m ocsel.lsdl.size: the sizing bench (tables on stdout)
  margins  python -m ocsel.lsdl.margins: benches 1-7 of the issue on any netlist
           (schematic or extracted), JSON + plots (docs/lsdl_margins.md)
  report   python -m ocsel.lsdl.report: reports/lsdl_latch.md from that JSON
"""
