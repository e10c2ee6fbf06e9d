# ======================================================================================================
# pre_grt.tcl: global routing without its own pin-access pass
# ======================================================================================================
# PRE_GLOBAL_ROUTE_TCL of the flow. The detailed router works out every pin's access again from the placed
# cells, so the global router's pass (12 of its 16 minutes on this block, 2 threads) is left out. The global
# router then reads the pins' shapes as they are.
rename pin_access {}
proc pin_access {args} { puts "pin_access left to the detailed router (flow/pre_grt.tcl)" }
