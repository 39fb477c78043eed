# The antenna repair after detailed routing, in place of the stock one (SKIP_ANTENNA_REPAIR_POST_DRT):
# the router's first run reuses the access points stored before global routing (-no_pin_access),
# which diodes added now lack, so its second run here finds pin access itself.
set antenna_runs 0
while { $antenna_runs < 5 && [check_antennas] } {
  if { ![repair_antennas] } {
    break
  }
  detailed_route -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
    -output_maze $::env(RESULTS_DIR)/maze.log -droute_end_iter 64 -verbose 1
  incr antenna_runs
}
