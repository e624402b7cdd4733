# Port delays on the built tree, then the repair skipped in the stock CTS step
set ::clock_tree_built 1
source $::env(BIST_SDC)
estimate_parasitics -placement
repair_timing_helper

source $::env(BIST_ROOT)/flow/bist_padding.tcl
detailed_placement
check_placement -verbose
