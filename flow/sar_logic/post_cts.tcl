# the flow drops SDC_FILE after placement, so the constraints come back under their own name
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
repair_timing_helper
detailed_placement
