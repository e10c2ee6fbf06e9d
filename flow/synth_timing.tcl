# ======================================================================================================
# synth_timing.tcl: setup slack of the synthesised logic, ideal clocks
# ======================================================================================================
# sta -no_splash -exit flow/synth_timing.tcl, with NETLIST (the flow's 1_2_yosys.v of toril_logic, flat),
# TORIL_SDC, SLOW_LIB_FILES and FAST_LIB_FILES set. There is no tree and no wire yet, so the clocks are ideal
# and this shows only what the SDC asks of the logic before placement, at both corners with the derate.

set sta_recovery_removal_checks_enabled 0

# ---- design ------------------------------------------------------------------------------------------
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_verilog $::env(NETLIST)
link_design toril_logic
read_sdc $::env(TORIL_SDC)

# ---- setup and recovery ------------------------------------------------------------------------------
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ps = [format %.2f [sta::worst_slack -corner $corner -max]]"
}
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 2
puts "cells = [llength [get_cells -hierarchical -filter {is_hierarchical == 0} *]]"
puts "flops = [llength [all_registers -cells]]"
