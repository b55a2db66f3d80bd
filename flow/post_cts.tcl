# SDC_FILE is no longer set at this step, so the SDC comes in under its own name.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
repair_timing_helper
detailed_placement
