// ============================================================================
// lane_regs.sv: one lane's registers and its read word
// ============================================================================
module lane_regs
 (input  logic            clk,
  input  logic            rst_n,
  // bus, registered in regs
  input  logic            select,
  input  logic            write,
  input  logic [4:0]      group,
  input  logic [2:0][6:0] write_trim,
  output logic [31:0]     read_word,
  // registers
  output logic [2:0][6:0] trim_value,
  // status
  input  logic [2:0]      state,
  input  logic [3:0]      cause,
  input  logic            slip,
  input  logic            cal_done,
  input  logic [2:0][6:0] trim,
  input  logic [2:0][6:0] cal_trim,
  input  logic [2:0]      cal_flag,
  input  logic [2:0]      cal_timeout,
  input  logic [9:0]      cal_cycles,
  input  logic            rx_locked,
  input  logic            marker_sync,
  input  logic            prbs_locked,
  input  logic [15:0]     errors,
  input  logic [3:0]      rx_offset,
  input  logic [3:0]      fill,
  input  logic            overflow,
  input  logic            underflow,
  input  logic [1:0]      peer);

  logic [15:0] slips;

  // --------------------------------------------------------------------------
  // Trim value, written
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim_value <= '0;
    else if (select && write && group == toril_ctrl_pkg::G_TRIM_VALUE) trim_value <= write_trim;

  // --------------------------------------------------------------------------
  // Slip counter, saturating, cleared by a write
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slips <= '0;
    else if (select && write && group == toril_ctrl_pkg::G_SLIPS) slips <= '0;
    else if (slip && slips != '1) slips <= slips + 16'd1;

  // --------------------------------------------------------------------------
  // Read word of the addressed group
  // --------------------------------------------------------------------------
  always_comb
    case (group)
      toril_ctrl_pkg::G_STATUS:
        read_word = {8'd0, peer, underflow, overflow, fill, rx_offset, prbs_locked, marker_sync, rx_locked,
                     cal_done, cause, 1'b0, state};
      toril_ctrl_pkg::G_TRIM:
        read_word = {9'd0, trim[2], 1'b0, trim[1], 1'b0, trim[0]};
      toril_ctrl_pkg::G_CAL:
        read_word = {2'd0, cal_timeout, cal_flag, 1'b0, cal_trim[2], 1'b0, cal_trim[1], 1'b0, cal_trim[0]};
      toril_ctrl_pkg::G_TRIM_VALUE:
        read_word = {9'd0, trim_value[2], 1'b0, trim_value[1], 1'b0, trim_value[0]};
      toril_ctrl_pkg::G_CYCLES: read_word = 32'(cal_cycles);
      toril_ctrl_pkg::G_ERRORS: read_word = 32'(errors);
      toril_ctrl_pkg::G_SLIPS:  read_word = 32'(slips);
      default:                  read_word = '0;
    endcase

endmodule
