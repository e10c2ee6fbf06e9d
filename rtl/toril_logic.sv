// ============================================================================
// toril_logic.sv: eight lanes and their registers
// ============================================================================
module toril_logic
 #(parameter int LANES = 8)
 (input  logic                        clk,
  input  logic                        ck1g6,
  input  logic                        rst_n,
  // register bus
  input  logic [7:0]                  addr,
  input  logic [31:0]                 wdata,
  input  logic                        we,
  output logic [31:0]                 rdata,
  // user data, clk domain
  input  logic [LANES-1:0][15:0]      tx_data,
  output logic [LANES-1:0]            tx_take,
  output logic [LANES-1:0][15:0]      rx_data,
  output logic [LANES-1:0]            rx_valid,
  // analog lanes
  output logic [LANES-1:0][7:0]       d,
  input  logic [LANES-1:0][7:0]       q,
  input  logic [LANES-1:0]            rck1g6,
  input  logic [LANES-1:0][2:0]       cmp,
  output logic [LANES-1:0]            cal,
  output logic [LANES-1:0]            hold,
  output logic [LANES-1:0]            rx_rst,
  output logic [LANES-1:0]            tx_rst,
  output logic [LANES-1:0][2:0][6:0]  trim,
  input  logic [LANES-1:0][1:0]       sb_in,
  output logic [LANES-1:0][1:0]       sb_out);

  logic [1:0]                  clk_rst;
  logic                        clk_rst_n;
  logic [LANES-1:0]            enable, restart;
  logic                        test, prbs15, flag_ignore;
  logic [LANES-1:0][2:0]       trim_force;
  logic [LANES-1:0]            reg_select;
  logic                        reg_write;
  logic [4:0]                  reg_group;
  logic [2:0][6:0]             reg_trim;
  logic [LANES-1:0][31:0]      reg_read;
  logic [LANES-1:0][2:0]       state;
  logic [LANES-1:0]            cal_done;

  // --------------------------------------------------------------------------
  // Register reset
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_rst <= '0;
    else clk_rst <= {clk_rst[0], 1'b1};

  assign clk_rst_n = clk_rst[1];

  regs #(.LANES(LANES)) u_regs (.rst_n(clk_rst_n), .*);

  // --------------------------------------------------------------------------
  // Lanes
  // --------------------------------------------------------------------------
  for (genvar i = 0; i < LANES; i++) begin : lane
    lane_logic u_lane
     (.clk         (clk),
      .ck1g6       (ck1g6),
      .rst_n       (rst_n),
      .enable      (enable[i]),
      .restart     (restart[i]),
      .test        (test),
      .prbs15      (prbs15),
      .flag_ignore (flag_ignore),
      .trim_force  (trim_force[i]),
      .reg_select  (reg_select[i]),
      .reg_write   (reg_write),
      .reg_group   (reg_group),
      .reg_trim    (reg_trim),
      .reg_read    (reg_read[i]),
      .tx_data     (tx_data[i]),
      .tx_take     (tx_take[i]),
      .rx_data     (rx_data[i]),
      .rx_valid    (rx_valid[i]),
      .d           (d[i]),
      .q           (q[i]),
      .rck1g6      (rck1g6[i]),
      .cmp         (cmp[i]),
      .cal         (cal[i]),
      .hold        (hold[i]),
      .rx_rst      (rx_rst[i]),
      .tx_rst      (tx_rst[i]),
      .trim        (trim[i]),
      .sb_in       (sb_in[i]),
      .sb_out      (sb_out[i]),
      .state       (state[i]),
      .cal_done    (cal_done[i]));
  end

endmodule
