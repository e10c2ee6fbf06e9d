// ============================================================================
// tx_gear.sv: sixteen-bit words to bytes at 1.6 GHz
// ============================================================================
module tx_gear
 (input  logic        ck1g6,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [7:0]  d);

  logic       second;
  logic [7:0] upper;

  // The word is held for two ck1g6 cycles, so it is taken once at either
  // phase of the reset release. Only the latency changes.
  always_ff @(posedge ck1g6 or negedge rst_n)
    if (!rst_n) begin
      second <= 1'b0;
      upper  <= '0;
      d      <= '0;
    end else begin
      second <= !second;
      if (!second) begin
        d     <= word[7:0];
        upper <= word[15:8];
      end else d <= upper;
    end

endmodule
