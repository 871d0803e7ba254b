# Re-read the constraints on the built tree, then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(JESQUAD_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
