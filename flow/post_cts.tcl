# Timing repair on the built clock tree

# ORFS has unset SDC_FILE by this stage, so the path comes from FLOMANT_SDC
set ::clock_tree_built 1
source $::env(FLOMANT_SDC)

repair_timing_helper
detailed_placement
