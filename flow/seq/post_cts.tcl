# ============================================================================
# post_cts.tcl  Timing repair after the clock tree
# ============================================================================

set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
source $::env(SEQ_ROOT)/flow/seq/pad_ties.tcl
detailed_placement
check_placement -verbose
