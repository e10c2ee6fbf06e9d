# ======================================================================================================
# lane.sdc: clocks and port budgets of lane_logic
# ======================================================================================================
# Units are ps and fF (asap7 Liberty). The block is built alone against these budgets, and the whole logic is
# then timed flat with flow/toril.sdc (flow/final_timing.tcl).

# ---- clocks ------------------------------------------------------------------------------------------
# clk and ck1g6 are one related pair, rck1g6 is asynchronous to both (flow/toril.sdc)
create_clock -name clk    -period 1250 [get_ports clk]
create_clock -name ck1g6  -period 625  [get_ports ck1g6]
create_clock -name rck1g6 -period 625  [get_ports rck1g6]
set_clock_groups -asynchronous -group {clk ck1g6} -group rck1g6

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
source /opt/signoff/sdc.tcl
set on_clk    [at_mean_arrival clk]
set on_ck1g6  [at_mean_arrival ck1g6]
set on_rck    [at_mean_arrival rck1g6]

# received bytes from des, on the fall of rck1g6: the lane's latest and earliest q with 20 % room, as in
# flow/toril.sdc, which holds the figures and the reasons
set_input_delay {*}$on_rck -clock_fall -max 100.0 [get_ports {q[*]}] ;# 83.35 ps, ss_hot with doubled wires, + 20 %
set_input_delay {*}$on_rck -clock_fall -min 15.6  [get_ports {q[*]}] ;# 19.5 ps, ff_cold, - 20 %

# transmitted bytes to ser: d0,d1 by the ck1g6 fall, d2..d7 by the rise (flow/toril.sdc)
set_output_delay {*}$on_ck1g6 -clock_fall -max 60  [get_ports {d[0] d[1]}]
set_output_delay {*}$on_ck1g6 -clock_fall -min -20 [get_ports {d[0] d[1]}]
set_output_delay {*}$on_ck1g6 -max 60  [get_ports {d[2] d[3] d[4] d[5] d[6] d[7]}]
set_output_delay {*}$on_ck1g6 -min -20 [get_ports {d[2] d[3] d[4] d[5] d[6] d[7]}]

# Controls and the register bus from flops of the top (regs) on clk: a third of the period for the top's flop
# and wires. The read word goes back to regs' read mux and rdata's flop, and the user data to and from the
# core; both get 40 % of the period outside, as the top's ports do (flow/toril.sdc).
set from_top [get_ports {enable restart test prbs15 flag_ignore trim_force[*] reg_select reg_write reg_group[*]
                         reg_trim[*] tx_data[*]}]
set_input_delay {*}$on_clk -max 400 $from_top
set_input_delay {*}$on_clk -min 25  $from_top
set to_top [get_ports {reg_read[*] state[*] cal_done tx_take rx_data[*] rx_valid cal hold rx_rst tx_rst trim[*]
                       sb_out[*]}]
set_output_delay {*}$on_clk -max 500 $to_top
set_output_delay {*}$on_clk -min 0   $to_top

# ---- asynchronous inputs -----------------------------------------------------------------------------
# comparator outputs and sideband through two flops on clk, the reset released through two flops a domain
set asynchronous [get_ports {cmp[*] sb_in[*] rst_n}]
set_input_delay -clock clk 0 $asynchronous
set_false_path -from $asynchronous
