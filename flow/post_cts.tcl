# Timing repair once the tree is built
# Port budgets count from the tree's mean arrival, so the SDC is read again now that the tree
# exists, before setup and hold repair.
set ::clock_tree_built 1
source $::env(VIECOL_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
