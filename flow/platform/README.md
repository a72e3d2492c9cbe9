# The Ocsel platform for OpenROAD-flow-scripts

Only Ocsel cells. `python -m ocsel.block.platform build` (run by `make block`) copies the files of this
folder into `build/platform/` and writes beside them the files it derives from the build and from
`ocsel/tech`; ORFS runs with `PLATFORM=ocsel PLATFORM_DIR=build/platform`. Nothing names a cell:
adding a cell to the library needs no edit here.

| file | source | what |
|---|---|---|
| `config.mk` | here | ORFS variables; reads `cells.mk` |
| `tapcell.tcl` | here | `tapcell -distance 14` with the WELLTAP cell (docs/template.md) |
| `platform.tcl` | here | `PLATFORM_TCL`: without a buffer cell, the resizer's repairs are skipped loudly and CTS stops if the block has clocked cells |
| `protect_cells.tcl` | here | `PRE_FLOORPLAN_TCL`: `dont_touch` on `PROTECT_INSTANCES` / `PROTECT_CELL_PATTERNS`, power pins connected first (notes G4) |
| `cells.mk`, `cells.json` | build/lib, build/gds | cell list (LEF MACROs), tap (CLASS CORE WELLTAP), fills (CORE SPACER), tie-high/low, smallest buffer and inverter (Liberty functions), Liberty per corner, one GDS per cell |
| `make_tracks.tcl` | ocsel.tech.row, tech LEF | li1 x 0.24/0.48, met1 y 0.185/0.37, met2 x 0.24/0.48; crossing direction = the layer below |
| `pdn.tcl` | ocsel.tech.row | met1 follow-pins 0.48 wide, pitch 6.66, on every row edge (our rails); met4 every 24 sites and met5 every 4 rows, 1.6 wide |
| `setRC.tcl` | kit Magic tech | R and C of a minimum-width wire from sky130A.tech's nominal extraction values |
| `ocsel.lyt` | ocsel.tech.layers | DEF/LEF to GDS layer map with KLayout 0.30 keys (notes G1); sign-off refuses any GDS layer outside it and our cells |

Designs live in `flow/designs/<design>/config.mk` (with `flow/designs/common.mk`); `make block`
builds each design whose cells the library has, signs it off and names the others with what they lack.
