// ============================================================================
// offset_cal.sv: comparator trim search, N at once
// ============================================================================
module offset_cal #(parameter int N = 3)
 (input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [N-1:0]      cmp,
  output logic              cal,
  output logic              done,
  output logic [N-1:0][6:0] trim,       // {sgn, t5..t0}, sgn = 1 negative
  output logic [N-1:0]      flag,       // range end or step limit
  output logic [N-1:0]      timeout,    // step limit
  output logic [9:0]        cycles);

  localparam int SETTLE = 8;
  localparam int READS  = 3;
  localparam int STEPS  = 80;
  localparam int MAX    = 63;

  typedef enum logic [1:0] {IDLE, SETTLING, READING, SEARCH} phase_t;
  typedef enum logic [1:0] {STEP, WAIT, REREAD, FINISHED} search_t;

  phase_t             phase;
  logic [3:0]         count;
  logic [N-1:0]       sync1, sync2;
  logic [N-1:0][1:0]  votes;
  logic [N-1:0]       level;
  search_t            search [N];
  logic [N-1:0][1:0]  wait_count;
  logic [N-1:0][6:0]  steps;
  logic signed [6:0]  code [N];
  logic [N-1:0]       finished;

  // --------------------------------------------------------------------------
  // Comparator outputs, two flops
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
    end else begin
      sync1 <= cmp;
      sync2 <= sync1;
    end

  // --------------------------------------------------------------------------
  // Settle, then three reads at the start code
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase  <= IDLE;
      count  <= '0;
      votes  <= '0;
      level  <= '0;
      cycles <= '0;
      done   <= 1'b0;
      cal    <= 1'b0;
    end else begin
      case (phase)
        IDLE: if (start) begin
          phase  <= SETTLING;
          count  <= '0;
          votes  <= '0;
          cycles <= '0;
        end
        SETTLING: begin
          count <= count + 4'd1;
          if (count == 4'(SETTLE - 1)) begin
            phase <= READING;
            count <= '0;
          end
        end
        READING: begin
          count <= count + 4'd1;
          for (int i = 0; i < N; i++) votes[i] <= votes[i] + 2'(sync2[i]);
          if (count == 4'(READS - 1)) begin
            phase <= SEARCH;
            for (int i = 0; i < N; i++) level[i] <= (3'(votes[i]) + 3'(sync2[i])) >= 3'd2;
          end
        end
        SEARCH: if (&finished) phase <= IDLE;
        default: phase <= IDLE;
      endcase
      if (phase != IDLE) cycles <= cycles + 10'd1;
      if (phase == IDLE && start) cal <= 1'b1;
      else if (phase == SEARCH && &finished) cal <= 1'b0;
      if (phase == IDLE && start) done <= 1'b0;
      else if (phase == SEARCH && &finished) done <= 1'b1;
    end

  // --------------------------------------------------------------------------
  // Search, one code a step toward the other side
  // --------------------------------------------------------------------------
  // The read of a code takes the synchroniser's output four cycles after the
  // step, so the comparator has two cycles to settle. A read against the start
  // level is taken again one cycle later before the search stops on it.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < N; i++) begin
        search[i] <= FINISHED;
        code[i]   <= '0;
      end
      wait_count <= '0;
      steps      <= '0;
      flag       <= '0;
      timeout    <= '0;
    end else if (phase == IDLE && start) begin
      for (int i = 0; i < N; i++) begin
        search[i] <= STEP;
        code[i]   <= '0;
      end
      steps   <= '0;
      flag    <= '0;
      timeout <= '0;
    end else if (phase == SEARCH) begin
      for (int i = 0; i < N; i++) begin
        logic take_step;
        logic signed [7:0] next;
        next      = 8'(code[i]) + (level[i] ? 8'sd1 : -8'sd1);
        take_step = 1'b0;
        case (search[i])
          STEP:   take_step = 1'b1;
          WAIT:   if (wait_count[i] != 2'd3) wait_count[i] <= wait_count[i] + 2'd1;
                  else if (sync2[i] == level[i]) take_step = 1'b1;
                  else search[i] <= REREAD;
          REREAD: if (sync2[i] == level[i]) take_step = 1'b1;
                  else begin
                    search[i] <= FINISHED;
                    if (!level[i]) code[i] <= code[i] + 7'sd1;
                  end
          default: ;
        endcase
        if (take_step) begin
          if (steps[i] == 7'(STEPS)) begin
            search[i]  <= FINISHED;
            flag[i]    <= 1'b1;
            timeout[i] <= 1'b1;
          end else if (next > 8'(MAX) || next < -8'(MAX)) begin
            search[i] <= FINISHED;
            flag[i]   <= 1'b1;
          end else begin
            search[i]     <= WAIT;
            code[i]       <= 7'(next);
            steps[i]      <= steps[i] + 7'd1;
            wait_count[i] <= '0;
          end
        end
      end
    end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  always_comb
    for (int i = 0; i < N; i++) begin
      finished[i] = search[i] == FINISHED;
      trim[i]     = {code[i] < 0, 6'(code[i] < 0 ? -code[i] : code[i])};
    end


endmodule
