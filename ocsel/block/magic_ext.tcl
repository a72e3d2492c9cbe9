# Magic extraction of a routed block for LVS (devices only, hierarchical:
# every Ocsel cell becomes a subcircuit that netgen compares with its hand
# schematic).  Run in the output folder.  env: GDS TOP OUT
drc off
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract path [file dirname $::env(OUT)]
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract no adjust
extract unique
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
