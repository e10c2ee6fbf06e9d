// ============================================================================
// cal_tb.sv: offset_cal against tabulated comparator outputs
// ============================================================================
`timescale 1ps / 1ps
module cal_tb;

  parameter int    N        = 3;
  parameter int    SETTLE   = 1000;          // ps after a code change
  parameter string TABLES   = "tables.mem";  // N lines of 127 bits, code -63 at bit 0
  parameter string STALE    = "stale.mem";   // N lines of one bit
  localparam int   PERIOD   = 1250;
  localparam int   LIMIT    = 4000;          // cycles before the bench gives up

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              start = 1'b0;
  logic [N-1:0]      cmp;
  logic              cal, done;
  logic [N-1:0][6:0] trim;
  logic [N-1:0]      flag, timeout;
  logic [9:0]        cycles;
  logic [126:0]      tables [N];
  logic              stale  [N];

  offset_cal #(.N(N)) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  // --------------------------------------------------------------------------
  // Comparator model
  // --------------------------------------------------------------------------
  // With shorted inputs the output follows the table of the code on the trim
  // lines SETTLE ps after a change of code or cal. Before cal it holds the last
  // data decision.
  function automatic int signed_code (input logic [6:0] lines);
    signed_code = lines[6] ? -int'(lines[5:0]) : int'(lines[5:0]);
  endfunction

  for (genvar i = 0; i < N; i++) begin : model
    always @(trim[i] or cal)
      cmp[i] <= #(SETTLE) cal ? tables[i][signed_code(trim[i]) + 63] : stale[i];
  end

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------
  initial begin
    $readmemb(TABLES, tables);
    $readmemb(STALE, stale);
    for (int i = 0; i < N; i++) cmp[i] = stale[i];
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    for (int k = 0; k < LIMIT && !done; k++) @(posedge clk);
    if (!done) begin
      $display("unfinished after %0d cycles", LIMIT);
      $finish;
    end
    $display("cycles = %0d", cycles);
    for (int i = 0; i < N; i++)
      $display("comparator %0d code %0d flag %0d timeout %0d", i, signed_code(trim[i]), flag[i], timeout[i]);
    $finish;
  end

endmodule
