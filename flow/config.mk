# rx_logic on ihp-sg13g2 through the stock OpenROAD-flow-scripts. flow/run.sh sets FLOW_DIR and
# RTL_DIR and runs make in $FLOW_HOME with WORK_HOME outside it.
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = ihp-sg13g2

# Design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(RTL_DIR)/rx_pkg.sv $(RTL_DIR)/rx_sync.sv $(RTL_DIR)/rx_reset_sync.sv \
                       $(RTL_DIR)/rx_deser.sv $(RTL_DIR)/rx_prbs7.sv $(RTL_DIR)/rx_seq.sv \
                       $(RTL_DIR)/rx_regs.sv $(RTL_DIR)/rx_logic.sv
export SDC_FILE      = $(FLOW_DIR)/rx_logic.sdc
export RX_LOGIC_SDC  = $(FLOW_DIR)/rx_logic.sdc

# Synthesis. abc's buffers are removed in the floorplan instead of a timing repair there, which
# works on wire-load estimates that the placed design replaces anyway.
export REMOVE_ABC_BUFFERS = 1

# The stock flow's per-stage timing reports (report_metrics) are skipped: they cost about a fifth
# of the CPU time before routing, and flow/figures.py times the routed layout itself.
export SKIP_REPORT_METRICS = 1
# No IR-drop analysis in the final report either
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan and placement. Every cell pin is reached through a Metal2 stub, so the cells are
# spread out and padded by a site on each side to leave Metal2 tracks between them. With no
# cells abutting, pin access also takes seconds instead of minutes.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/fanout.tcl

# Clock tree. Liberty's fanout limit of 8 holds for the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_grt.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
# The access points found before global routing are kept in the database, so the detailed
# router reuses them instead of repeating pin access (its first pass is also a fifth shorter). The
# stock antenna repair after routing would run the router again the same way, and the diodes it adds
# have no access points (doc/failures.md), so flow/post_drt.tcl does that repair instead.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/post_drt.tcl
