"""LSDL (limited switch dynamic logic) latches: their benches, on the hand
schematics or on the extracted netlists of the cells of ocsel/cells/lsdl.py
(the lsdl family: variants, ports, operating bias).  Modules:

  corners  the one corner table every LSDL bench uses
  bench    netlist loading (size overrides, tree flavour) and the decks
  nodes    the dynamic node of an extracted latch, found by connectivity

The studies that run on them (sizing, margins, their report) are in ocsel/studies/.
"""
