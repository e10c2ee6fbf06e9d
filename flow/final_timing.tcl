# ======================================================================================================
# final_timing.tcl: routed slack of toril_logic at both corners
# ======================================================================================================
# sta -no_splash -exit flow/final_timing.tcl, with RESULTS_DIR and LANE_RESULTS_DIR (the two passes' results),
# TORIL_SDC, SLOW_LIB_FILES and FAST_LIB_FILES set. The lane's routed netlist is linked into the top's, each
# lane gets its own parasitics, and the committed SDC is read on the whole logic as if it were flat.

set sta_recovery_removal_checks_enabled 1

# ---- design ------------------------------------------------------------------------------------------
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_verilog $::env(LANE_RESULTS_DIR)/6_final.v
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design toril_logic

set lanes [get_cells -filter "ref_name == lane_logic" *]
if {[llength $lanes] != 8} { error "final_timing.tcl: [llength $lanes] lanes linked, 8 expected" }
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
  foreach lane $lanes {
    read_spef -corner $corner -path [get_full_name $lane] $::env(LANE_RESULTS_DIR)/6_final.spef
  }
}
set ::clock_tree_built 1
read_sdc $::env(TORIL_SDC)
set_propagated_clock [all_clocks]

# ---- slack: setup and recovery late, hold and removal early ------------------------------------------
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ps = [format %.2f [sta::worst_slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ps = [format %.2f [sta::worst_slack -corner $corner -min]]"
}
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 2
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 2
}
report_check_types -max_slew -max_capacitance -violators

# ---- size --------------------------------------------------------------------------------------------
set cells 0
set area 0.0
foreach cell [get_cells -hierarchical -filter "is_hierarchical == 0" *] {
  incr cells
  set area [expr {$area + [get_property [get_property $cell liberty_cell] area]}]
}
puts "cells = $cells"
puts "flops = [llength [all_registers -cells]]"
puts "cell_area_um2 = [format %.1f $area]"
