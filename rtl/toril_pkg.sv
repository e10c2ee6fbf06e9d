// ============================================================================
// toril_pkg.sv: shared constants of the lane logic
// ============================================================================
package toril_pkg;

  // Each module takes a few of these constants
  /* verilator lint_off UNUSEDPARAM */

  // --------------------------------------------------------------------------
  // Framing
  // --------------------------------------------------------------------------
  // Rotations differ in at least 8 bits, one-bit shifts in at least 10
  localparam logic [15:0] MARKER          = 16'hE549;
  localparam int          PERIOD          = 32;   // data words per marker
  localparam int          ALIGN_MARKERS   = 4;    // markers in a row to lock

  // --------------------------------------------------------------------------
  // PRBS checker
  // --------------------------------------------------------------------------
  localparam int          PRBS_LOCK_WORDS = 4;    // predicted words in a row to lock
  localparam int          PRBS_LOSS_WORDS = 4;    // wrong words in a row to drop lock

  // --------------------------------------------------------------------------
  // Receive FIFO
  // --------------------------------------------------------------------------
  localparam int          FIFO_DEPTH      = 8;
  localparam int          FLUSH_CYCLES    = 8;    // shortest flush, rclk cycles
  /* verilator lint_on UNUSEDPARAM */

  // --------------------------------------------------------------------------
  // PRBS step: 16 bits in time order, word[0] first
  // --------------------------------------------------------------------------
  // state bit i is the bit sent i + 1 places before the next one
  function automatic logic [30:0] prbs_step (input logic [14:0] state,
                                             input logic        mode);
    logic [14:0] shift;
    logic [15:0] word;
    logic        bit_new;
    shift = state;
    for (int i = 0; i < 16; i++) begin
      bit_new = mode ? (shift[14] ^ shift[13]) : (shift[6] ^ shift[5]);
      word[i] = bit_new;
      shift   = {shift[13:0], bit_new};
    end
    prbs_step = {shift, word};
  endfunction

endpackage
