# PLATFORM_TCL: sourced by ORFS's load_design in every OpenROAD step.
# A library without a buffer cell (Ocsel before ocsel__buf_1) cannot feed the
# resizer, which stops with RSZ-0022 "no buffers found"; its repair steps are
# then skipped, loudly.  With a buffer in the library nothing changes here.
if {[string trim $::env(OCSEL_BUF)] eq ""} {
  proc repair_design_helper {args} {
    puts "\[WARNING OCSEL\] the library has no buffer cell: repair_design skipped"
  }
  proc repair_timing_helper {args} {
    puts "\[WARNING OCSEL\] the library has no buffer cell: repair_timing skipped"
  }
}

# Clock tree synthesis needs a buffer too.  Without one, a block with no
# clocked cell (a flop-less structural test) has no tree to build and CTS is
# skipped; a block with clocked cells stops here, naming what is missing.
if {[string trim $::env(OCSEL_BUF)] eq "" && [info commands ::ocsel_cts_orig] eq ""} {
  rename ::clock_tree_synthesis ::ocsel_cts_orig
  proc ::clock_tree_synthesis {args} {
    set sinks 0
    foreach inst [[ord::get_db_block] getInsts] {
      if {[[$inst getMaster] isSequential]} { incr sinks }
    }
    if {$sinks} {
      error "OCSEL: $sinks clocked instances but the library has no buffer cell for the clock tree (needs ocsel__buf_* or ocsel__clkbuf_*)"
    }
    puts "\[WARNING OCSEL\] the library has no buffer cell and the block no clocked cell: CTS skipped"
  }
}
