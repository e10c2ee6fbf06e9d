// ============================================================================
// tb_system_top.sv: toril_logic with one named net set a lane
// ============================================================================
`timescale 1ps / 1fs
module tb_system_top;

  // --------------------------------------------------------------------------
  // Clocks from one source, clk = ck1g6 / 2
  // --------------------------------------------------------------------------
  logic        ck1g6 = 1'b0, clk = 1'b0, rst_n;
  logic [7:0]  addr = '0;
  logic [31:0] wdata = '0, rdata;
  logic        we = 1'b0;
  logic        pair = 1'b0;

  always #312.5 ck1g6 = !ck1g6;
  always @(posedge ck1g6) clk <= !clk;

  // --------------------------------------------------------------------------
  // Lane nets
  // --------------------------------------------------------------------------
  // Each lane's sideband loops to itself, or with pair set to its neighbour
  // (lanes 0-1, 2-3, ...), and sb_cut breaks it. state is the bench's view of
  // the sequencer.
  logic [7:0]  d_0, q_0;
  logic        rck_0, cal_0, hold_0, rx_rst_0, tx_rst_0, tx_take_0, rx_valid_0;
  logic [2:0]  cmp_0 = '0, state_0;
  logic [20:0] trim_0;
  logic [1:0]  sb_out_0;
  logic        sb_cut_0 = 1'b0;
  logic [15:0] tx_data_0 = '0, rx_data_0;

  logic [7:0]  d_1, q_1;
  logic        rck_1, cal_1, hold_1, rx_rst_1, tx_rst_1, tx_take_1, rx_valid_1;
  logic [2:0]  cmp_1 = '0, state_1;
  logic [20:0] trim_1;
  logic [1:0]  sb_out_1;
  logic        sb_cut_1 = 1'b0;
  logic [15:0] tx_data_1 = '0, rx_data_1;

  logic [7:0]  d_2, q_2;
  logic        rck_2, cal_2, hold_2, rx_rst_2, tx_rst_2, tx_take_2, rx_valid_2;
  logic [2:0]  cmp_2 = '0, state_2;
  logic [20:0] trim_2;
  logic [1:0]  sb_out_2;
  logic        sb_cut_2 = 1'b0;
  logic [15:0] tx_data_2 = '0, rx_data_2;

  logic [7:0]  d_3, q_3;
  logic        rck_3, cal_3, hold_3, rx_rst_3, tx_rst_3, tx_take_3, rx_valid_3;
  logic [2:0]  cmp_3 = '0, state_3;
  logic [20:0] trim_3;
  logic [1:0]  sb_out_3;
  logic        sb_cut_3 = 1'b0;
  logic [15:0] tx_data_3 = '0, rx_data_3;

  logic [7:0]  d_4, q_4;
  logic        rck_4, cal_4, hold_4, rx_rst_4, tx_rst_4, tx_take_4, rx_valid_4;
  logic [2:0]  cmp_4 = '0, state_4;
  logic [20:0] trim_4;
  logic [1:0]  sb_out_4;
  logic        sb_cut_4 = 1'b0;
  logic [15:0] tx_data_4 = '0, rx_data_4;

  logic [7:0]  d_5, q_5;
  logic        rck_5, cal_5, hold_5, rx_rst_5, tx_rst_5, tx_take_5, rx_valid_5;
  logic [2:0]  cmp_5 = '0, state_5;
  logic [20:0] trim_5;
  logic [1:0]  sb_out_5;
  logic        sb_cut_5 = 1'b0;
  logic [15:0] tx_data_5 = '0, rx_data_5;

  logic [7:0]  d_6, q_6;
  logic        rck_6, cal_6, hold_6, rx_rst_6, tx_rst_6, tx_take_6, rx_valid_6;
  logic [2:0]  cmp_6 = '0, state_6;
  logic [20:0] trim_6;
  logic [1:0]  sb_out_6;
  logic        sb_cut_6 = 1'b0;
  logic [15:0] tx_data_6 = '0, rx_data_6;

  logic [7:0]  d_7, q_7;
  logic        rck_7, cal_7, hold_7, rx_rst_7, tx_rst_7, tx_take_7, rx_valid_7;
  logic [2:0]  cmp_7 = '0, state_7;
  logic [20:0] trim_7;
  logic [1:0]  sb_out_7;
  logic        sb_cut_7 = 1'b0;
  logic [15:0] tx_data_7 = '0, rx_data_7;

  toril_logic u_logic
   (.clk      (clk),
    .ck1g6    (ck1g6),
    .rst_n    (rst_n),
    .addr     (addr),
    .wdata    (wdata),
    .we       (we),
    .rdata    (rdata),
    .tx_data  ({tx_data_7, tx_data_6, tx_data_5, tx_data_4, tx_data_3, tx_data_2, tx_data_1, tx_data_0}),
    .tx_take  ({tx_take_7, tx_take_6, tx_take_5, tx_take_4, tx_take_3, tx_take_2, tx_take_1, tx_take_0}),
    .rx_data  ({rx_data_7, rx_data_6, rx_data_5, rx_data_4, rx_data_3, rx_data_2, rx_data_1, rx_data_0}),
    .rx_valid ({rx_valid_7, rx_valid_6, rx_valid_5, rx_valid_4, rx_valid_3, rx_valid_2, rx_valid_1, rx_valid_0}),
    .d        ({d_7, d_6, d_5, d_4, d_3, d_2, d_1, d_0}),
    .q        ({q_7, q_6, q_5, q_4, q_3, q_2, q_1, q_0}),
    .rck1g6   ({rck_7, rck_6, rck_5, rck_4, rck_3, rck_2, rck_1, rck_0}),
    .cmp      ({cmp_7, cmp_6, cmp_5, cmp_4, cmp_3, cmp_2, cmp_1, cmp_0}),
    .cal      ({cal_7, cal_6, cal_5, cal_4, cal_3, cal_2, cal_1, cal_0}),
    .hold     ({hold_7, hold_6, hold_5, hold_4, hold_3, hold_2, hold_1, hold_0}),
    .rx_rst   ({rx_rst_7, rx_rst_6, rx_rst_5, rx_rst_4, rx_rst_3, rx_rst_2, rx_rst_1, rx_rst_0}),
    .tx_rst   ({tx_rst_7, tx_rst_6, tx_rst_5, tx_rst_4, tx_rst_3, tx_rst_2, tx_rst_1, tx_rst_0}),
    .trim     ({trim_7, trim_6, trim_5, trim_4, trim_3, trim_2, trim_1, trim_0}),
    .sb_in    ({sb_cut_7 ? 2'b00 : pair ? sb_out_6 : sb_out_7, sb_cut_6 ? 2'b00 : pair ? sb_out_7 : sb_out_6,
                sb_cut_5 ? 2'b00 : pair ? sb_out_4 : sb_out_5, sb_cut_4 ? 2'b00 : pair ? sb_out_5 : sb_out_4,
                sb_cut_3 ? 2'b00 : pair ? sb_out_2 : sb_out_3, sb_cut_2 ? 2'b00 : pair ? sb_out_3 : sb_out_2,
                sb_cut_1 ? 2'b00 : pair ? sb_out_0 : sb_out_1,
                sb_cut_0 ? 2'b00 : pair ? sb_out_1 : sb_out_0}),
    .sb_out   ({sb_out_7, sb_out_6, sb_out_5, sb_out_4, sb_out_3, sb_out_2, sb_out_1, sb_out_0}));

  assign state_0 = u_logic.lane[0].u_lane.state;
  assign state_1 = u_logic.lane[1].u_lane.state;
  assign state_2 = u_logic.lane[2].u_lane.state;
  assign state_3 = u_logic.lane[3].u_lane.state;
  assign state_4 = u_logic.lane[4].u_lane.state;
  assign state_5 = u_logic.lane[5].u_lane.state;
  assign state_6 = u_logic.lane[6].u_lane.state;
  assign state_7 = u_logic.lane[7].u_lane.state;

endmodule
