# Timing repair after the clock tree

# Read the SDC again so the input delays follow the built tree
set ::clock_tree_built 1
read_sdc $::env(TRUCE_SDC)
set_propagated_clock [all_clocks]

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
