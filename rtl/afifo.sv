// ============================================================================
// afifo.sv: Gray-pointer FIFO from the recovered clock
// ============================================================================
module afifo #(parameter int W     = 17,
               parameter int DEPTH = 8)
 (input  logic         wclk,
  input  logic         wrst_n,
  input  logic         we,
  input  logic [W-1:0] wdata,
  input  logic         rclk,
  input  logic         rrst_n,
  input  logic         flush,
  output logic [W-1:0] rdata,
  output logic         rvalid,
  output logic [3:0]   fill,
  output logic         overflow,
  output logic         underflow);

  localparam int A = $clog2(DEPTH);

  function automatic logic [A:0] to_gray (input logic [A:0] binary);
    to_gray = binary ^ (binary >> 1);
  endfunction

  function automatic logic [A:0] from_gray (input logic [A:0] gray);
    logic [A:0] binary;
    binary[A] = gray[A];
    for (int i = A - 1; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    from_gray = binary;
  endfunction

  logic [W-1:0] memory [DEPTH];
  logic [A:0]   write_gray;

  // --------------------------------------------------------------------------
  // Write side
  // --------------------------------------------------------------------------
  // Overflow is judged on the read side, not here, because at the re-centred
  // fill the lag of a read pointer synchroniser would read as full.
  logic [A:0] write_binary;
  logic [1:0] flush_w;
  logic       accept;

  assign accept = we && !flush_w[1];

  always_ff @(posedge wclk)
    if (accept) memory[write_binary[A-1:0]] <= wdata;

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      write_binary <= '0;
      write_gray   <= '0;
      flush_w      <= '0;
    end else begin
      flush_w <= {flush_w[0], flush};
      if (accept) begin
        write_binary <= write_binary + 1'b1;
        write_gray   <= to_gray(write_binary + 1'b1);
      end
    end

  // --------------------------------------------------------------------------
  // Read side
  // --------------------------------------------------------------------------
  // While flush is high the read pointer follows the write pointer, so the
  // FIFO is held empty. Flush must stay high FLUSH_CYCLES rclk cycles.
  logic [A:0] read_binary;
  logic [A:0] write_gray_r1, write_gray_r2, write_binary_r, held;
  logic       reading;

  assign write_binary_r = from_gray(write_gray_r2);
  assign held = write_binary_r - read_binary;
  assign fill = 4'(held);

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      read_binary   <= '0;
      write_gray_r1 <= '0;
      write_gray_r2 <= '0;
      reading       <= 1'b0;
      rdata         <= '0;
      rvalid        <= 1'b0;
      overflow      <= 1'b0;
      underflow     <= 1'b0;
    end else begin
      write_gray_r1 <= write_gray;
      write_gray_r2 <= write_gray_r1;
      rvalid        <= 1'b0;
      if (flush) begin
        read_binary <= write_binary_r;
        reading     <= 1'b0;
        overflow    <= 1'b0;
        underflow   <= 1'b0;
      end else begin
        if (held > (A + 1)'(DEPTH)) overflow <= 1'b1;
        if (reading || held >= (A + 1)'(DEPTH / 2)) begin
          reading <= 1'b1;
          if (held == 0) underflow <= 1'b1;
          else begin
            rdata       <= memory[read_binary[A-1:0]];
            rvalid      <= 1'b1;
            read_binary <= read_binary + 1'b1;
          end
        end
      end
    end

endmodule
