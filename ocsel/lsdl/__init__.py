"""LSDL (limited switch dynamic logic) latches: their benches, on the hand
schematics or on the extracted netlists of the cells of ocsel/cells/lsdl.py
(the lsdl family: variants, ports, operating bias).  Modules:

  corners  the one corner table every LSDL bench uses
  bench    netlist loading (size overrides, tree flavour) and the decks
  size     python -m ocsel.lsdl.size: the sizing bench (tables on stdout)
  margins  python -m ocsel.lsdl.margins: benches 1-7 of the issue on any netlist
           (schematic or extracted), JSON + plots (docs/lsdl_margins.md)
  report   python -m ocsel.lsdl.report: reports/lsdl_latch.md from that JSON
"""
