# ==============================================================================
# post_cts.tcl          port budgets and timing repair after CTS
# ==============================================================================

# The port delays are set again against the built tree before the repair.
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
