# Timing repair on the built clock tree

set ::clock_tree_built 1
source $::env(BAND_SELECT_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
