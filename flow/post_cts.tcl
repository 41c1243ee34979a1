# SDC_FILE is unset by this step, so the constraints come back under a name of our own
set ::clock_tree_built 1
read_sdc $::env(DM_CTRL_SDC)
repair_timing_helper
detailed_placement
