# The flow's repairs keep nets to 7 loads, one under Liberty's limit of 8 that sign-off checks, so a
# diode that the antenna repair adds after detailed routing does not break that limit. Written into
# the stage SDC files from the floorplan on; flow/figures.py reads flow/rx_logic.sdc and checks 8.
set_max_fanout 7 [current_design]
