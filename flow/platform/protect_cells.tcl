# PRE_FLOORPLAN_TCL hook: keep chosen instances exactly as the netlist has them.
#   PROTECT_INSTANCES      glob patterns of instance names
#   PROTECT_CELL_PATTERNS  glob patterns of masters (these also become dont_use)
# Every matching instance and its signal nets (except clock nets) get
# dont_touch, which is stored in the ODB and holds for every later stage.
# Instances on a clock net are left alone: CTS must reconnect their clock pin
# (ODB-0370 on a dont_touch instance); the resizer has no reason to touch a flop.
# global_connect skips dont_touch instances (ODB-0383), so the power pins are
# connected first with the add_global_connection lines of PDN_TCL.
set fh [open $::env(PDN_TCL)]
foreach line [split [read $fh] "\n"] {
  if {[regexp {^\s*add_global_connection} $line]} { eval $line }
}
close $fh
global_connect

proc env_list {name} {
  if {[info exists ::env($name)]} { return $::env($name) }
  return {}
}
set clk_nets {}
foreach clk [all_clocks] {
  foreach src [get_property $clk sources] {
    set bt [[ord::get_db_block] findBTerm [get_full_name $src]]
    if {$bt ne "NULL" && [$bt getNet] ne "NULL"} { lappend clk_nets [[$bt getNet] getName] }
  }
}
set ni 0; set nn 0; set nclk 0
foreach inst [[ord::get_db_block] getInsts] {
  set hit 0
  foreach pat [env_list PROTECT_INSTANCES] {
    if {[string match $pat [$inst getName]]} { set hit 1 }
  }
  foreach pat [env_list PROTECT_CELL_PATTERNS] {
    if {[string match $pat [[$inst getMaster] getName]]} { set hit 1 }
  }
  if {!$hit} continue
  set on_clock 0
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if {$net ne "NULL" && [$net getName] in $clk_nets} { set on_clock 1 }
  }
  if {$on_clock} { incr nclk; continue }
  set_dont_touch [get_cells [$inst getName]]
  incr ni
  foreach it [$inst getITerms] {
    set net [$it getNet]
    if {$net eq "NULL"} continue
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getName] in $clk_nets} continue
    if {![$net isDoNotTouch]} { set_dont_touch [get_nets [$net getName]]; incr nn }
  }
}
foreach pat [env_list PROTECT_CELL_PATTERNS] {
  set_dont_use [get_lib_cells */$pat]
}
if {([llength [env_list PROTECT_INSTANCES]] || [llength [env_list PROTECT_CELL_PATTERNS]]) && !($ni + $nclk)} {
  error "protect_cells: no instance matches PROTECT_INSTANCES / PROTECT_CELL_PATTERNS"
}
puts "protect_cells: dont_touch on $ni instances and $nn nets ($nclk on a clock net left to CTS)"
