# Timing repair after the clock tree

set ::clock_tree_built 1
read_sdc $::env(DECIM_SDC)
source $::env(DECIM_FLOW_DIR)/padding.tcl
repair_timing_helper
detailed_placement
