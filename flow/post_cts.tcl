# Timing repair once the tree is built. The SDC is read again so that its port delays take
# the tree's mean arrival as their reference pin (SDC_FILE is no longer set at this stage).
set ::clock_tree_built 1
source $::env(CONVCLOCK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
