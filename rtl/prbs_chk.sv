// ============================================================================
// prbs_chk.sv: self-seeding PRBS7 and PRBS15 word checker
// ============================================================================
module prbs_chk
 (input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        mode,
  input  logic [15:0] word,
  output logic        locked,
  output logic        lost,
  output logic [15:0] errors);

  logic [14:0] state;
  logic [14:0] seed;
  logic [30:0] step;
  logic [15:0] mismatch, wrong_bits;
  logic [4:0]  wrong_count;
  logic [16:0] errors_sum;
  logic [2:0]  run;
  logic        seed_zero;

  // --------------------------------------------------------------------------
  // Prediction
  // --------------------------------------------------------------------------
  function automatic logic [14:0] newest_first (input logic [15:0] bits);
    for (int i = 0; i < 15; i++) newest_first[i] = bits[15 - i];
  endfunction

  function automatic logic [4:0] ones (input logic [15:0] bits);
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + 5'(bits[i]);
  endfunction

  assign seed        = newest_first(word);
  assign seed_zero   = mode ? (seed == '0) : (seed[6:0] == '0);
  assign step        = toril_pkg::prbs_step(state, mode);
  assign mismatch    = word ^ step[15:0];
  assign errors_sum  = {1'b0, errors} + 17'(wrong_count);

  // --------------------------------------------------------------------------
  // Lock and count
  // --------------------------------------------------------------------------
  // Unlocked, the state follows the received bits. An all-zero seed never
  // counts, so a dead input cannot lock. Locked, the state runs free.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= '1;
      locked <= 1'b0;
      lost   <= 1'b0;
      run    <= '0;
    end else begin
      lost <= 1'b0;
      if (en) begin
        if (!locked) begin
          state <= seed;
          if (mismatch != '0 || seed_zero) run <= '0;
          else if (run == 3'(toril_pkg::PRBS_LOCK_WORDS - 1)) begin
            run    <= '0;
            locked <= 1'b1;
          end else run <= run + 3'd1;
        end else begin
          state <= step[30:16];
          if (mismatch == '0) run <= '0;
          else if (run == 3'(toril_pkg::PRBS_LOSS_WORDS - 1)) begin
            run    <= '0;
            locked <= 1'b0;
            lost   <= 1'b1;
          end else run <= run + 3'd1;
        end
      end
    end

  // --------------------------------------------------------------------------
  // Error count, two cycles behind the word
  // --------------------------------------------------------------------------
  // The wrong bits of a locked word are registered, counted in the next cycle
  // and added in the one after, because the count and the add do not fit one
  // 800 MHz cycle together at the slow corner.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wrong_bits  <= '0;
      wrong_count <= '0;
      errors      <= '0;
    end else begin
      wrong_bits  <= en && locked ? mismatch : '0;
      wrong_count <= ones(wrong_bits);
      errors      <= errors_sum[16] ? '1 : errors_sum[15:0];
    end

endmodule
