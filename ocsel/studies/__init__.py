"""Studies: sizing, margins and comparisons with the kit, apart from the product
code (the cells, their sign-off, views and characterisation).

  lsdl_sizing          python -m ocsel.studies.lsdl_sizing: the LSDL sizing bench (tables)
  lsdl_margins         python -m ocsel.studies.lsdl_margins: the LSDL margin benches 1-7 on
                       any netlist (schematic or extracted), JSON + plots (docs/lsdl_margins.md)
  lsdl_margins_report  reports/lsdl_latch.md from that JSON
  adders_vs_kit        reports/adders.md: our static adders beside the kit's hd cells
  kit_cells            the kit's side of a comparison (extraction, LEF sizes, Liberty figures)
  transition_walk      the transition-walk bench of a combinational cell
"""
