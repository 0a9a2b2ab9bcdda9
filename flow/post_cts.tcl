# Repair after the clock tree, with the constraints read again and the clock propagated.
set ::clock_tree_built 1
source $::env(EMPAC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
