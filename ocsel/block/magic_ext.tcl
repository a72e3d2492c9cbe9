# Magic extraction of a routed block, hierarchical (every Ocsel cell a
# subcircuit).  Run in the output folder.  env: GDS TOP OUT MODE
#   MODE lvs  devices only, for LVS (netgen compares each cell with its hand
#             schematic)
#   MODE pex  devices and parasitic capacitance (to substrate and coupling;
#             each cell with its own, the routing's in the top cell), for
#             simulation.  No resistance.
set pex [expr {$::env(MODE) eq "pex"}]
if {!$pex && $::env(MODE) ne "lvs"} { error "MODE must be lvs or pex, not $::env(MODE)" }
drc off
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract path [file dirname $::env(OUT)]
extract do local
if {$pex} {
  extract do capacitance
  extract do coupling
  extract do adjust
  extract no resistance
} else {
  extract no capacitance
  extract no coupling
  extract no resistance
  extract no adjust
  extract unique
}
extract all
ext2spice lvs
if {$pex} { ext2spice cthresh 0 }
ext2spice -o $::env(OUT)
quit -noprompt
