# Magic extraction of a routed block for simulation: devices and parasitic
# capacitance (to substrate and coupling), hierarchical (each Ocsel cell a
# subcircuit with its own parasitics, the routing's in the top cell).  No
# resistance.  Run in the output folder.  env: GDS TOP OUT
drc off
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract path [file dirname $::env(OUT)]
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(OUT)
quit -noprompt
