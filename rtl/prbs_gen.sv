// ============================================================================
// prbs_gen.sv: PRBS7 and PRBS15 words, sixteen bits a clock
// ============================================================================
module prbs_gen
 (input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic        mode,
  output logic [15:0] word);

  logic [14:0] state;
  logic [14:0] start;
  logic [30:0] step;

  // A PRBS15 state may end in seven zeros, which would stall PRBS7
  assign start = mode ? (state == '0 ? '1 : state)
                      : {state[14:7], state[6:0] == '0 ? 7'h7F : state[6:0]};
  assign step  = toril_pkg::prbs_step(start, mode);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= '1;
      word  <= '0;
    end else if (en) begin
      state <= step[30:16];
      word  <= step[15:0];
    end

endmodule
