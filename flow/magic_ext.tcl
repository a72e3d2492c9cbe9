# Magic extraction of one cell, run in the output folder.  env: GDS CELL REF
# CELL.lvs.spice  devices only, ports ordered as in the hand schematic REF
# CELL.c.spice    devices + parasitic capacitance
# CELL.rc.spice   devices + parasitic R and C
drc off
gds read $::env(GDS)
load $::env(CELL)
readspice $::env(REF)
select top cell
extract do local
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o $::env(CELL).lvs.spice
extract do capacitance
extract do coupling
extract do resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(CELL).c.spice
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $::env(CELL).rc.spice
quit -noprompt
