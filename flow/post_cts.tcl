# PORT BUDGETS AGAINST THE TREE
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# TIMING REPAIR
source [file join [file dirname [info script]] padding.tcl]
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
