# Port delays are judged with the built tree, so the constraints are read again
# before the repair that CTS would otherwise have run.
set ::clock_tree_built 1
source $::env(TCAM_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
