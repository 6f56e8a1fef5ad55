# ==========================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# ==========================================================================

# The stock repair after the tree is skipped, so the port delays can be
# taken again from the built tree before the setup and hold repair.
set ::clock_tree_built 1
read_sdc $::env(MILLRACE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
