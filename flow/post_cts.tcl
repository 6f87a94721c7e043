# the flow has dropped SDC_FILE by this step, so the constraints come in under their own name
set ::clock_tree_built 1
source $::env(SABSAR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
