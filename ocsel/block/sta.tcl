# sta -no_init -exit sta.tcl   env: LIB VERILOG TOP SDC SPEF OUT (report file base)
# One corner: our Liberty, the block without tap/fill, parasitics from block_db.tcl.
read_liberty $::env(LIB)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set out $::env(OUT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $out.max.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $out.min.rpt
set fh [open $out.sum w]
puts $fh "setup_wns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $fh "hold_wns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $fh "setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts $fh "hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
puts $fh "slew_violations [sta::max_slew_violation_count]"
puts $fh "cap_violations [sta::max_capacitance_violation_count]"
close $fh
