// ============================================================================
// regs.sv: control and status registers of the eight lanes
// ============================================================================
module regs
 #(parameter int LANES = 8)
 (input  logic                        clk,
  input  logic                        rst_n,
  // bus
  input  logic [7:0]                  addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]                 wdata,        // no register takes the top byte
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                        we,
  output logic [31:0]                 rdata,
  // control
  output logic [LANES-1:0]            enable,
  output logic [LANES-1:0]            restart,
  output logic                        test,
  output logic                        prbs15,
  output logic                        flag_ignore,
  output logic [LANES-1:0][2:0]       trim_force,
  output logic [LANES-1:0][2:0][6:0]  trim_value,
  // status
  input  logic [LANES-1:0][2:0]       state,
  input  logic [LANES-1:0][3:0]       cause,
  input  logic [LANES-1:0]            slip,
  input  logic [LANES-1:0]            cal_done,
  input  logic [LANES-1:0][2:0][6:0]  trim,
  input  logic [LANES-1:0][2:0][6:0]  cal_trim,
  input  logic [LANES-1:0][2:0]       cal_flag,
  input  logic [LANES-1:0][2:0]       cal_timeout,
  input  logic [LANES-1:0][9:0]       cal_cycles,
  input  logic [LANES-1:0]            rx_locked,
  input  logic [LANES-1:0]            marker_sync,
  input  logic [LANES-1:0]            prbs_locked,
  input  logic [LANES-1:0][15:0]      errors,
  input  logic [LANES-1:0][3:0]       rx_offset,
  input  logic [LANES-1:0][3:0]       fill,
  input  logic [LANES-1:0]            overflow,
  input  logic [LANES-1:0]            underflow,
  input  logic [LANES-1:0][1:0]       peer);

  // --------------------------------------------------------------------------
  // Address map
  // --------------------------------------------------------------------------
  localparam logic [7:0] A_ID         = 8'h00;
  localparam logic [7:0] A_CONTROL    = 8'h01;
  localparam logic [7:0] A_RESTART    = 8'h02;
  localparam logic [7:0] A_FORCE      = 8'h03;
  localparam logic [7:0] A_SUMMARY    = 8'h04;
  localparam logic [4:0] A_STATUS     = 5'h02;   // 0x10 + lane
  localparam logic [4:0] A_TRIM       = 5'h04;   // 0x20 + lane
  localparam logic [4:0] A_CAL        = 5'h05;   // 0x28 + lane
  localparam logic [4:0] A_TRIM_VALUE = 5'h06;   // 0x30 + lane
  localparam logic [4:0] A_CYCLES     = 5'h07;   // 0x38 + lane
  localparam logic [4:0] A_ERRORS     = 5'h08;   // 0x40 + lane
  localparam logic [4:0] A_SLIPS      = 5'h09;   // 0x48 + lane
  localparam logic [31:0] ID          = 32'h544F_5231;

  logic [LANES-1:0][15:0] slips;
  logic [2:0]             lane;
  logic [4:0]             group;

  assign lane  = addr[2:0];
  assign group = addr[7:3];

  // --------------------------------------------------------------------------
  // Writes
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= '1;
      restart     <= '0;
      test        <= 1'b0;
      prbs15      <= 1'b0;
      flag_ignore <= 1'b0;
      trim_force  <= '0;
      trim_value  <= '0;
    end else begin
      restart <= '0;
      if (we) begin
        if (addr == A_CONTROL) begin
          enable      <= wdata[LANES-1:0];
          test        <= wdata[8];
          prbs15      <= wdata[9];
          flag_ignore <= wdata[10];
        end
        if (addr == A_RESTART) restart <= wdata[LANES-1:0];
        if (addr == A_FORCE) trim_force <= wdata[3*LANES-1:0];
        if (group == A_TRIM_VALUE && 32'(lane) < LANES)
          trim_value[lane] <= {wdata[22:16], wdata[14:8], wdata[6:0]};
      end
    end

  // --------------------------------------------------------------------------
  // Slip counters, saturating; a write clears one
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) slips <= '0;
    else
      for (int i = 0; i < LANES; i++)
        if (we && group == A_SLIPS && 32'(lane) == i) slips[i] <= '0;
        else if (slip[i] && slips[i] != '1) slips[i] <= slips[i] + 16'd1;

  // --------------------------------------------------------------------------
  // Reads, one cycle after the address
  // --------------------------------------------------------------------------
  logic [LANES-1:0][31:0] trim_word, cal_word, value_word;
  logic [31:0]            read_word;

  for (genvar i = 0; i < LANES; i++) begin : format
    assign trim_word[i]  = {9'd0, trim[i][2], 1'b0, trim[i][1], 1'b0, trim[i][0]};
    assign cal_word[i]   = {2'd0, cal_timeout[i], cal_flag[i], 1'b0, cal_trim[i][2], 1'b0, cal_trim[i][1],
                            1'b0, cal_trim[i][0]};
    assign value_word[i] = {9'd0, trim_value[i][2], 1'b0, trim_value[i][1], 1'b0, trim_value[i][0]};
  end

  always_comb begin
    logic [LANES-1:0] up, failed;
    for (int i = 0; i < LANES; i++) begin
      up[i]     = state[i] == toril_ctrl_pkg::ST_LINK_UP;
      failed[i] = state[i] == toril_ctrl_pkg::ST_FAIL;
    end
    read_word = '0;
    case (addr)
      A_ID:      read_word = ID;
      A_CONTROL: read_word = 32'({flag_ignore, prbs15, test, 8'(enable)});
      A_FORCE:   read_word = 32'(trim_force);
      A_SUMMARY: read_word = 32'({8'(cal_done), 8'(failed), 8'(up)});
      default:
        if (32'(lane) < LANES)
          case (group)
            A_STATUS:     read_word = {8'd0, peer[lane], underflow[lane], overflow[lane], fill[lane],
                                       rx_offset[lane], prbs_locked[lane], marker_sync[lane], rx_locked[lane],
                                       cal_done[lane], cause[lane], 1'b0, state[lane]};
            A_TRIM:       read_word = trim_word[lane];
            A_CAL:        read_word = cal_word[lane];
            A_TRIM_VALUE: read_word = value_word[lane];
            A_CYCLES:     read_word = 32'(cal_cycles[lane]);
            A_ERRORS:     read_word = 32'(errors[lane]);
            A_SLIPS:      read_word = 32'(slips[lane]);
            default:      read_word = '0;
          endcase
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else rdata <= read_word;

endmodule
