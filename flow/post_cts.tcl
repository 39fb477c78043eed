# Timing repair once the tree is built. The SDC is read again so that the port budgets count
# from the built tree's mean arrival (SDC_FILE is no longer set in this step).
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
