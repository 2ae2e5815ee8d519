# worst slack and power at each corner, and what routing left open
# The figures are taken under the project's own constraints, whatever the
# flow's rewritten copy of them lost.
read_sdc $::env(ADAPT_SDC)
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  lassign [sta::design_power [sta::find_scene $corner]] internal switching leakage total
  puts $report "corner $corner setup_slack_ns [format %.4f $setup]"
  puts $report "corner $corner hold_slack_ns [format %.4f $hold]"
  puts $report "corner $corner power_w [format %.6e $total]"
}

# antenna check on the final database
puts $report "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]"

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"
close $report
