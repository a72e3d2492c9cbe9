# openroad -no_init -exit block_db.tcl   env: ODB SDC LIB RC_DIR OUT (folder) FILLS TAP
# Writes from the final database of a block:
#   pg.v             netlist with power pins (write_verilog -include_pwr_gnd), for LVS
#   sta.v            netlist without tap/fill cells, for OpenSTA
#   block_<rc>.spef  parasitics estimated from placement, one per RC corner that
#                    corners.tcl pairs with a Liberty corner, with RC_DIR/setRC_<rc>.tcl
#   db.txt           die, core, rows and one line per instance: name master width height
source [file join [file dirname [info script]] corners.tcl]
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set out $::env(OUT)
write_verilog -include_pwr_gnd $out/pg.v
write_verilog -remove_cells [concat $::env(FILLS) $::env(TAP)] $out/sta.v
set rcs {}
dict for {corner d} $ocsel_sta_corners {
  if {[lsearch -exact $rcs [dict get $d rc]] < 0} { lappend rcs [dict get $d rc] }
}
foreach rc $rcs {
  source $::env(RC_DIR)/setRC_$rc.tcl
  estimate_parasitics -placement -spef_file $out/block_$rc.spef
}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set fh [open $out/db.txt w]
set d [$block getDieArea]
puts $fh "die [expr {[$d xMin]/double($dbu)}] [expr {[$d yMin]/double($dbu)}] [expr {[$d xMax]/double($dbu)}] [expr {[$d yMax]/double($dbu)}]"
set c [$block getCoreArea]
puts $fh "core [expr {[$c xMin]/double($dbu)}] [expr {[$c yMin]/double($dbu)}] [expr {[$c xMax]/double($dbu)}] [expr {[$c yMax]/double($dbu)}]"
set rows 0; set sites 0
foreach r [$block getRows] { incr rows; incr sites [$r getSiteCount] }
puts $fh "rows $rows $sites"
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  puts $fh "inst [$inst getName] [$m getName] [expr {[$m getWidth]/double($dbu)}] [expr {[$m getHeight]/double($dbu)}] [$inst getPlacementStatus]"
}
close $fh
