# ======================================================================================================
# post_cts.tcl: port budgets on the built tree, then repair
# ======================================================================================================
# POST_CTS_TCL of the flow (SKIP_CTS_REPAIR_TIMING = 1). The SDC is read again with the tree built, so its
# port delays count from the registers' mean clock arrival, and the repair after the tree sees them.
set ::clock_tree_built 1
source $::env(TORIL_SDC)
repair_timing_helper
detailed_placement
