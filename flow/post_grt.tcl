# After the stock antenna repair of global routing.

# Once more with a margin, because a net whose routed wires break the rule makes the repair after
# detailed routing add diodes and run the router again (7 CPU-minutes). In the runs recorded it found
# no net within 50 % of the limit, while two or three nets broke it after routing all the same.
repair_antennas -ratio_margin 50 -iterations 5

# Diodes count as loads in the fanout check, and the repair can put six on one net, so a net taken
# past Liberty's limit of 8 is buffered and the global routes are brought up to date
report_check_types -max_fanout -violators
if { [sta::max_fanout_violation_count] > 0 } {
  global_route -start_incremental
  repair_design_helper
  detailed_placement
  global_route -end_incremental
  check_placement -verbose
}
