// ============================================================================
// tb_datapath.sv: data path blocks side by side for cocotb
// ============================================================================
`timescale 1ps / 1fs
module tb_datapath;

  // --------------------------------------------------------------------------
  // PRBS generator and checker
  // --------------------------------------------------------------------------
  logic        prbs_clk = 1'b0, prbs_rst_n = 1'b0, prbs_mode = 1'b0;
  logic        gen_en = 1'b0, chk_en = 1'b0;
  logic [15:0] gen_word, chk_word = '0, chk_errors;
  logic        chk_locked, chk_lost;

  prbs_gen prbs_generator (.clk(prbs_clk), .rst_n(prbs_rst_n), .en(gen_en), .mode(prbs_mode),
                           .word(gen_word));
  prbs_chk prbs_checker (.clk(prbs_clk), .rst_n(prbs_rst_n), .en(chk_en), .mode(prbs_mode),
                         .word(chk_word), .locked(chk_locked), .lost(chk_lost), .errors(chk_errors));

  // --------------------------------------------------------------------------
  // TX gear, lane model, RX gear
  // --------------------------------------------------------------------------
  logic        ck1g6 = 1'b0, clk = 1'b0;
  logic        tx_rst_n = 1'b0, rx_rst_n = 1'b0, realign = 1'b0;
  logic [15:0] tx_next = '0, tx_word = '0, rx_word;
  logic [7:0]  d, q;
  logic        rck1g6, rx_marker, rx_valid, rx_locked;
  logic [3:0]  rx_offset;

  always @(posedge ck1g6) clk <= !clk;
  always @(posedge clk) tx_word <= tx_next;

  tx_gear gear_tx (.ck1g6(ck1g6), .rst_n(tx_rst_n), .word(tx_word), .d(d));
  rx_gear gear_rx (.rck(rck1g6), .rst_n(rx_rst_n), .q(q), .realign(realign), .word(rx_word),
                   .marker(rx_marker), .valid(rx_valid), .locked(rx_locked), .offset(rx_offset));

  // --------------------------------------------------------------------------
  // FIFO
  // --------------------------------------------------------------------------
  logic        wclk = 1'b0, wrst_n = 1'b0, we = 1'b0;
  logic        rclk = 1'b0, rrst_n = 1'b0, flush = 1'b0;
  logic [16:0] wdata = '0, rdata;
  logic        rvalid, overflow, underflow;
  logic [3:0]  fill;

  afifo fifo (.wclk(wclk), .wrst_n(wrst_n), .we(we), .wdata(wdata), .rclk(rclk), .rrst_n(rrst_n),
              .flush(flush), .rdata(rdata), .rvalid(rvalid), .fill(fill), .overflow(overflow),
              .underflow(underflow));

endmodule
