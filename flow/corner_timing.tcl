# One corner of the routed rx_logic, as its own OpenSTA session: the stage's Liberty, 6_final.odb,
# its SPEF and the SDC read afresh after the tree. Prints NAME = VALUE lines for flow/figures.py.
set corner $::env(RX_CORNER)
set results $::env(RX_RESULTS)

read_liberty $::env(RX_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
# The SDC's set_load comes after the first read, so the SPEF is read again
read_spef $results/6_final.spef

puts "corner = $corner"
puts [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]

# The counts below read the limit checks that this report sets up
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# Signal nets that join two pins or more and have no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"
