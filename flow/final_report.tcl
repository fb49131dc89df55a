read_db $::env(RESULTS_DIR)/6_final.odb

# design rules
# the check runs before extraction, because OpenRCX rewrites the wires and
# the checker then reports false shorts on them.
drt::check_drc -output_file $::env(REPORTS_DIR)/final_drc.rpt
set drc_violations 0
set report [open $::env(REPORTS_DIR)/final_drc.rpt]
foreach line [split [read $report] "\n"] {
  if {[string match "violation type:*" [string trim $line]]} { incr drc_violations }
}
close $report
set antenna_violations [check_antennas]


define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# parasitics from the routed wires
source $::env(PLATFORM_DIR)/setRC.tcl
extract_parasitics -ext_model_file $::env(RCX_RULES)

set setup_slack 1e30
set hold_slack 1e30
foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts "corner $corner: setup [format %.3f $setup] ns, hold [format %.3f $hold] ns"
  set setup_slack [expr {min($setup_slack, $setup)}]
  set hold_slack [expr {min($hold_slack, $hold)}]
}

# leakage of the cells at the fast corner, which the transistor benches do not see
# because the controller runs in Icarus there
report_power -corner fast -digits 9 > $::env(REPORTS_DIR)/final_power_fast.rpt
set leakage ""
set report [open $::env(REPORTS_DIR)/final_power_fast.rpt]
foreach line [split [read $report] "\n"] {
  if {[lindex $line 0] == "Total"} { set leakage [lindex $line 3] }
}
close $report

puts "drc_violations = $drc_violations"
puts "antenna_violations = $antenna_violations"
puts "route_violations = [expr {$drc_violations + $antenna_violations}]"
puts "setup_slack_ns = [format %.3f $setup_slack]"
puts "hold_slack_ns = [format %.3f $hold_slack]"
puts "leakage_uw = [format %.3f [expr {$leakage * 1e6}]]"
