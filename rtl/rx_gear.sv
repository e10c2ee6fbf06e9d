// ============================================================================
// rx_gear.sv: bytes to aligned sixteen-bit words, marker lock
// ============================================================================
module rx_gear
 (input  logic        rck,
  input  logic        rst_n,
  input  logic [7:0]  q,
  input  logic        realign,
  output logic [15:0] word,
  output logic        marker,
  output logic        valid,
  output logic        locked,
  output logic [3:0]  offset);

  logic [39:0] history;
  logic        second, primed;
  logic [1:0]  realign_sync;
  logic [15:0] match, hit;
  logic        hit_any;
  logic [3:0]  hit_first;
  logic [2:0]  count;
  logic [5:0]  gap;

  // --------------------------------------------------------------------------
  // Bits in time order, history[0] oldest
  // --------------------------------------------------------------------------
  // The marker search looks at the newest 32 bits and is registered. One
  // cycle later the same bits sit in history[31:0], where the word is taken.
  // Words are taken while second is low, once hit holds a search (primed).
  logic take;

  assign take = !second && primed;

  always_ff @(posedge rck or negedge rst_n)
    if (!rst_n) begin
      history      <= '0;
      second       <= 1'b0;
      realign_sync <= '0;
      hit          <= '0;
      primed       <= 1'b0;
    end else begin
      history      <= {q, history[39:8]};
      second       <= !second;
      realign_sync <= {realign_sync[0], realign};
      hit          <= match;
      primed       <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Marker search at all sixteen offsets
  // --------------------------------------------------------------------------
  always_comb
    for (int k = 0; k < 16; k++) match[k] = history[8 + k +: 16] == toril_pkg::MARKER;

  always_comb begin
    hit_any   = 1'b0;
    hit_first = '0;
    for (int k = 15; k >= 0; k--) begin
      if (hit[k]) begin
        hit_any   = 1'b1;
        hit_first = 4'(k);
      end
    end
  end

  // --------------------------------------------------------------------------
  // Lock
  // --------------------------------------------------------------------------
  // Lock after ALIGN_MARKERS markers in a row at one offset; drop it after
  // PERIOD words in a row without one there, or while realign is high.
  always_ff @(posedge rck or negedge rst_n)
    if (!rst_n) begin
      word   <= '0;
      marker <= 1'b0;
      valid  <= 1'b0;
      locked <= 1'b0;
      offset <= '0;
      count  <= '0;
      gap    <= '0;
    end else begin
      valid <= take;
      if (realign_sync[1]) begin
        locked <= 1'b0;
        count  <= '0;
        gap    <= '0;
      end else if (take) begin
        if (!locked) begin
          if (!hit_any) count <= '0;
          else if (count != 0 && hit[offset]) begin
            if (count == 3'(toril_pkg::ALIGN_MARKERS - 1)) begin
              count  <= '0;
              locked <= 1'b1;
            end else count <= count + 3'd1;
          end else begin
            offset <= hit_first;
            count  <= 3'd1;
          end
          gap <= '0;
        end else if (hit[offset]) gap <= '0;
        else if (gap == 6'(toril_pkg::PERIOD - 1)) begin
          gap    <= '0;
          locked <= 1'b0;
        end else gap <= gap + 6'd1;
      end
      if (take) begin
        word   <= history[{2'b0, offset} +: 16];
        marker <= locked && hit[offset];
      end
    end

endmodule
