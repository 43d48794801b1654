# ==============================================================================
# post_cts.tcl : constraints on the built tree, then timing repair
# ==============================================================================
# ORFS has unset SDC_FILE by this step, so the SDC comes from ISLET_SDC.

set ::clock_tree_built 1
source $::env(ISLET_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
