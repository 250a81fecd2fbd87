# Unrouted-net count after detailed route

# Count signal nets with two or more pins and no wire, as design_is_routed does, and
# write the count, because the flow itself only stops at the first one.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
puts $report "unrouted nets $unrouted"
close $report
puts "murline: $unrouted unrouted nets"
