# Figures of the routed block for the flow bench
# Runs after the final report, with the extracted parasitics loaded.

set summary [open $::env(REPORTS_DIR)/6_flow_summary.rpt w]
puts $summary "block $::env(DESIGN_NAME)"

# Time each corner with its own slack
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts $summary "corner $corner setup_slack_ns $setup hold_slack_ns $hold"
}

# Count signal nets with pins to join and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $summary "unrouted_nets $unrouted"
close $summary
