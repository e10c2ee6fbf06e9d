# ======================================================================================================
# pins.tcl: lane_logic's pins, analog lane and core outward, registers inward
# ======================================================================================================
# The top mirrors its upper row of lanes, so the bottom edge always faces the die's edge.
set outward {ck1g6 rck1g6 d[*] q[*] cmp[*] cal hold rx_rst tx_rst trim[*] sb_in[*] sb_out[*]
             tx_data[*] tx_take rx_data[*] rx_valid}
set inward  {clk rst_n enable restart test prbs15 flag_ignore trim_force[*] reg_select reg_write reg_group[*]
             reg_trim[*] reg_read[*] state[*] cal_done}
set_io_pin_constraint -region bottom:* -pin_names [get_ports $outward]
set_io_pin_constraint -region top:*    -pin_names [get_ports $inward]
