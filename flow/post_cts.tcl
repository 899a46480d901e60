# SDC_FILE is no longer set at this step, so the path comes as ANITRAK_SDC.
set ::clock_tree_built 1
read_sdc $::env(ANITRAK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
