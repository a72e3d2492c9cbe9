# sta -no_init -exit sta.tcl   env: CORNER LIB VERILOG TOP SDC SPEF_DIR OUT (report file base)
# One Liberty corner: our Liberty, the block without tap/fill, the parasitics of
# the RC corner corners.tcl pairs with CORNER (SPEF_DIR/block_<rc>.spef from
# block_db.tcl) and that corner's early/late derates.
source [file join [file dirname [info script]] corners.tcl]
set corner $::env(CORNER)
if {![dict exists $ocsel_sta_corners $corner]} {
  error "corner $corner is not in corners.tcl ([dict keys $ocsel_sta_corners])"
}
set cfg [dict get $ocsel_sta_corners $corner]
set rc [dict get $cfg rc]
read_liberty $::env(LIB)
read_verilog $::env(VERILOG)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF_DIR)/block_$rc.spef
set_timing_derate -early [dict get $cfg derate_early]
set_timing_derate -late [dict get $cfg derate_late]
set out $::env(OUT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $out.max.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} \
  -digits 3 > $out.min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.limits.rpt
# every timing arc not timed, with why: "constraint" (set_disable_timing of the
# SDC), "loop" (where OpenSTA breaks a combinational loop; sign-off refuses a
# loop the SDC does not break itself), ...
report_disabled_edges > $out.disabled
set fh [open $out.sum w]
puts $fh "rc $rc"
puts $fh "derate_early [dict get $cfg derate_early]"
puts $fh "derate_late [dict get $cfg derate_late]"
puts $fh "setup_wns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $fh "hold_wns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $fh "setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts $fh "hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
puts $fh "slew_violations [sta::max_slew_violation_count]"
puts $fh "cap_violations [sta::max_capacitance_violation_count]"
puts $fh "fanout_violations [sta::max_fanout_violation_count]"
close $fh
