# ======================================================================================================
# toril.sdc: clocks, ports and crossings of toril_logic
# ======================================================================================================
# Units: ps and fF (asap7 Liberty).
set lanes 8

# ---- clocks ------------------------------------------------------------------------------------------
# clk is ck1g6 divided by two in the system, one related pair: tx_gear takes the clk-domain word at a ck1g6
# edge with no synchroniser (the word is held for two ck1g6 cycles), so that path is timed as one ck1g6 cycle.
create_clock -name clk   -period 1250 [get_ports clk]
create_clock -name ck1g6 -period 625  [get_ports ck1g6]

# one recovered word clock a lane, asynchronous to the pair and to the other lanes
set recovered {}
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name rck1g6_$lane -period 625 [get_ports "rck1g6\[$lane\]"]
  lappend recovered rck1g6_$lane
}

# Every crossing between a lane's recovered clock and clk is synchronised in the logic (Gray pointers and
# two flops in afifo, two flops on the lock, realign, flush and the rck activity count), so none is timed.
set groups [list -group {clk ck1g6}]
foreach clock $recovered { lappend groups -group $clock }
set_clock_groups -asynchronous {*}$groups

# txck's divider places clk against ck1g6; its skew is outside this block
set_clock_uncertainty 10 [all_clocks]
set_clock_uncertainty -from [get_clocks clk]   -to [get_clocks ck1g6] 25
set_clock_uncertainty -from [get_clocks ck1g6] -to [get_clocks clk]   25

# ---- derate ------------------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- drive and load ----------------------------------------------------------------------------------
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [all_inputs]
set_load 3 [all_outputs]

# ---- port budgets ------------------------------------------------------------------------------------
# Every budget but the register bus's counts from the mean clock arrival at this block's registers, as the
# system balances the clocks of ser, des and the core to it; before the tree that is the clock itself
# (sign-off's sdc.tcl).
source /opt/signoff/sdc.tcl
set on_clk   [at_mean_arrival clk]
set on_ck1g6 [at_mean_arrival ck1g6]

# ---- received bytes from des -------------------------------------------------------------------------
# q changes after the falling edge of its lane's rck1g6 and is taken at the next rising edge. The lane bench's
# q_delay_min_ps and q_delay_max_ps, every q transition after the fall (ps; schematic):
#   corner     wscale 1       wscale 2
#   tt         25.7   47.1    32.8   53.2
#   ss_hot     36.2   67.5    45.20  83.35
#   ss_cold    33.8   61.7    44.2   71.5
#   ff_hot     21.3   39.0    25.9   43.0
#   ff_cold    19.5   35.3    23.9   38.6
# wscale 1: the release sign-off of a41e470, bench lane (`python3 bench/lane.py --corner C`, datasheet section
# 4). wscale 2, doubled wire loads: ss_hot is `python3 bench/lane.py --corner ss_hot --wscale 2` on the cells of
# 9fbb92b, 45.20 to 83.35 ps (45.2 to 83.3 on des of doc/notes/242, datasheet sections 3.13 and 12); the other
# corners are `make doubled` on the cells before the one-shot of doc/notes/220-224 (datasheet section 12).
# The latest q is taken as the max and the earliest as the min, each moved out by 20 % of itself (doc/notes/300).
# Both count from the mean rck1g6 arrival at the registers, while q and rck1g6 leave des together, so the tree's
# latency is added to q: later for setup, and earlier for hold, which has half a period.
set q_max 100.0 ;# 83.35 ps + 20 %: one seeded die (des's own mismatch added 4.1 ps), cells that move (+3.6 ps at
                 # ss_hot between two sign-offs), and des-to-logic wire outside the lane deck
set q_min 15.6  ;# 19.5 ps - 20 %: the same, and wires shorter than the deck's doubled or single loads
for {set lane 0} {$lane < $lanes} {incr lane} {
  set bits [get_ports [lmap bit {0 1 2 3 4 5 6 7} { format "q\[%d\]" [expr {8 * $lane + $bit}] }]]
  set on_rck [at_mean_arrival rck1g6_$lane]
  set_input_delay {*}$on_rck -clock_fall -max $q_max $bits
  set_input_delay {*}$on_rck -clock_fall -min $q_min $bits
}

# ---- transmitted bytes to ser ------------------------------------------------------------------------
# ser closes its d0,d1 latches at the ck1g6 fall after the launching rise and its d2..d7 latches at the next
# rise, so d0,d1 have half a cycle. Budget: 60 ps setup and 20 ps hold at ser's latches, which covers the
# latches' own need and the skew between this block's ck1g6 pin and ser's buffered ck1g6 (txck).
for {set lane 0} {$lane < $lanes} {incr lane} {
  set first  [get_ports [lmap bit {0 1} { format "d\[%d\]" [expr {8 * $lane + $bit}] }]]
  set others [get_ports [lmap bit {2 3 4 5 6 7} { format "d\[%d\]" [expr {8 * $lane + $bit}] }]]
  set_output_delay {*}$on_ck1g6 -clock_fall -max 60  $first
  set_output_delay {*}$on_ck1g6 -clock_fall -min -20 $first
  set_output_delay {*}$on_ck1g6 -max 60  $others
  set_output_delay {*}$on_ck1g6 -min -20 $others
}

# ---- register bus -------------------------------------------------------------------------------------
# The bus is taken and driven by flops of regs alone, at the top beside the hardened lanes, so its budgets count
# from their clock: the pin of the flop of addr[0] once the tree is built. The far side takes 40 % of the
# period (500 ps) on either side, and its flops hold for at least 25 ps.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set bus_flop [get_pins {u_regs.bus_addr\[0\]$_DFF_PN0_/CLK}]
  if {[llength $bus_flop] != 1} { error "toril.sdc: [llength $bus_flop] clock pins for regs' addr\[0\] flop" }
  set on_bus [list -clock clk -reference_pin $bus_flop]
} else {
  set on_bus [list -clock clk]
}
set_input_delay  {*}$on_bus -max 500 [get_ports {addr[*] wdata[*] we}]
set_input_delay  {*}$on_bus -min 25  [get_ports {addr[*] wdata[*] we}]
set_output_delay {*}$on_bus -max 500 [get_ports {rdata[*]}]
set_output_delay {*}$on_bus -min 0   [get_ports {rdata[*]}]

# ---- user data and lane controls on clk --------------------------------------------------------------
# Budgets as for the bus, from the mean clk arrival over every register, most of them in the lanes.
set_input_delay {*}$on_clk -max 500 [get_ports {tx_data[*]}]
set_input_delay {*}$on_clk -min 25  [get_ports {tx_data[*]}]
set clk_outputs [get_ports {tx_take[*] rx_data[*] rx_valid[*] cal[*] hold[*] rx_rst[*] tx_rst[*] trim[*] \
                            sb_out[*]}]
set_output_delay {*}$on_clk -max 500 $clk_outputs
set_output_delay {*}$on_clk -min 0   $clk_outputs

# ---- asynchronous inputs -----------------------------------------------------------------------------
# The comparator outputs and the far end's sideband enter through two flops on clk (offset_cal, lane_logic),
# so only the first flop sees them, and at any time.
set asynchronous [get_ports {cmp[*] sb_in[*]}]
set_input_delay -clock clk 0 $asynchronous
set_false_path -from $asynchronous

# The reset is asserted at any time and released through two flops in every domain.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
