# Port delays are taken again with the tree in place, before repair at both corners.
# SDC_FILE is unset at this stage, so the path comes as SM_CAL_SDC.
set ::clock_tree_built 1
source $::env(SM_CAL_SDC)
repair_timing_helper
detailed_placement
