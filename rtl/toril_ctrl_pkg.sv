// ============================================================================
// toril_ctrl_pkg.sv: sequencer states, cause codes and limits
// ============================================================================
package toril_ctrl_pkg;

  // Each module takes a few of these constants
  /* verilator lint_off UNUSEDPARAM */

  // --------------------------------------------------------------------------
  // Sequencer states
  // --------------------------------------------------------------------------
  localparam logic [2:0] ST_RESET      = 3'd0;
  localparam logic [2:0] ST_CAL        = 3'd1;
  localparam logic [2:0] ST_TX_PATTERN = 3'd2;
  localparam logic [2:0] ST_ALIGN      = 3'd3;
  localparam logic [2:0] ST_CHECK      = 3'd4;
  localparam logic [2:0] ST_LINK_UP    = 3'd5;
  localparam logic [2:0] ST_FAIL       = 3'd6;

  // --------------------------------------------------------------------------
  // Cause codes (why the lane last left for FAIL)
  // --------------------------------------------------------------------------
  localparam logic [3:0] CAUSE_NONE         = 4'd0;
  localparam logic [3:0] CAUSE_RESET_TXCLK  = 4'd1;   // ck1g6 not seen running
  localparam logic [3:0] CAUSE_CAL_TIMEOUT  = 4'd2;   // offset_cal not done
  localparam logic [3:0] CAUSE_CAL_RANGE    = 4'd3;   // a comparator held at +-63
  localparam logic [3:0] CAUSE_CAL_STEPS    = 4'd4;   // a search ran out of steps
  localparam logic [3:0] CAUSE_TXP_PEER     = 4'd5;   // far TX never reported on
  localparam logic [3:0] CAUSE_TXP_RCLK     = 4'd6;   // rck1g6 never ran
  localparam logic [3:0] CAUSE_ALIGN_LOCK   = 4'd7;   // rx_gear never locked
  localparam logic [3:0] CAUSE_ALIGN_FILL   = 4'd8;   // FIFO never gave a word
  localparam logic [3:0] CAUSE_CHECK_MARKER = 4'd9;   // marker slot never found
  localparam logic [3:0] CAUSE_CHECK_PRBS   = 4'd10;  // PRBS never locked (test mode)
  localparam logic [3:0] CAUSE_SLIP_LIMIT   = 4'd11;  // too many slips in a window

  // --------------------------------------------------------------------------
  // Sideband bits
  // --------------------------------------------------------------------------
  localparam int SB_TX_ON    = 0;   // my TX sends symbols
  localparam int SB_RX_READY = 1;   // send me data, not training

  // --------------------------------------------------------------------------
  // Limits, clk cycles
  // --------------------------------------------------------------------------
  localparam int RESET_CYCLES  = 16;
  localparam int RESET_LIMIT   = 256;
  localparam int CAL_LIMIT     = 512;
  localparam int RX_RST_CYCLES = 8;       // shortest rx_rst
  localparam int TXP_LIMIT     = 4096;
  localparam int ALIGN_FLUSH   = 12;      // realign and FIFO flush held
  localparam int ALIGN_STABLE  = 40;      // lock held before CHECK, > PERIOD
  localparam int ALIGN_LIMIT   = 1024;
  localparam int CHECK_WORDS   = 64;      // good words in a row for LINK_UP
  localparam int CHECK_LIMIT   = 1024;
  localparam int SLIP_LIMIT    = 4;       // slips within one window
  localparam int SLIP_WINDOW   = 65536;
  localparam int RCK_SEEN      = 4;       // rck1g6 activity edges to call it running
  localparam int RCK_LOST      = 16;      // cycles without an edge to call it stopped

  // --------------------------------------------------------------------------
  // Register groups of eight, one register a lane (address = group * 8 + lane)
  // --------------------------------------------------------------------------
  localparam logic [4:0] G_STATUS     = 5'h02;
  localparam logic [4:0] G_TRIM       = 5'h04;
  localparam logic [4:0] G_CAL        = 5'h05;
  localparam logic [4:0] G_TRIM_VALUE = 5'h06;
  localparam logic [4:0] G_CYCLES     = 5'h07;
  localparam logic [4:0] G_ERRORS     = 5'h08;
  localparam logic [4:0] G_SLIPS      = 5'h09;
  /* verilator lint_on UNUSEDPARAM */

endpackage
