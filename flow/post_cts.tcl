# trim_top timing repair after the clock tree

# Read the SDC again with the tree built, so that the port delays count from its mean arrival.
set ::clock_tree_built 1
source $::env(TRIM_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
