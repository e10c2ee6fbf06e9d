// ============================================================================
// train_seq.sv: lane training sequencer with time-outs and slips
// ============================================================================
module train_seq
 (input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       test,
  input  logic       flag_ignore,
  input  logic       txck_seen,
  input  logic       cal_done,
  input  logic       cal_flagged,
  input  logic       cal_timed_out,
  input  logic       peer_tx_on,
  input  logic       rck_edge,
  input  logic       rx_locked,
  input  logic       fifo_valid,
  input  logic       marker_sync,
  input  logic       marker_miss,
  input  logic       prbs_locked,
  input  logic       prbs_lost,
  output logic [2:0] state,
  output logic [3:0] cause,
  output logic       slip,
  output logic       cal_start,
  output logic       hold,
  output logic       tx_rst,
  output logic       rx_rst,
  output logic       rx_run,
  output logic       realign,
  output logic       flush,
  output logic [1:0] sb_out);

  logic [12:0] timer;
  logic [6:0]  good;
  logic [4:0]  quiet;
  logic [2:0]  edges;
  logic        rx_released;
  logic        locked_before;
  logic [2:0]  slips;
  logic [15:0] window;
  logic        rck_lost, slip_now;

  // --------------------------------------------------------------------------
  // Recovered clock watch
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) quiet <= '0;
    else if (rck_edge) quiet <= '0;
    else if (quiet != 5'(toril_ctrl_pkg::RCK_LOST)) quiet <= quiet + 5'd1;

  assign rck_lost = quiet == 5'(toril_ctrl_pkg::RCK_LOST);

  // --------------------------------------------------------------------------
  // Slips in LINK_UP
  // --------------------------------------------------------------------------
  // The lock is taken as lost on its falling edge only, so a lock that the
  // synchroniser delivers late after CHECK is not a slip.
  assign slip_now = state == toril_ctrl_pkg::ST_LINK_UP &&
                    ((locked_before && !rx_locked) || marker_miss || (test && prbs_lost) || rck_lost);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked_before <= 1'b0;
      window        <= '0;
    end else begin
      locked_before <= rx_locked;
      window        <= window + 16'd1;
    end

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= toril_ctrl_pkg::ST_RESET;
      cause       <= toril_ctrl_pkg::CAUSE_NONE;
      timer       <= '0;
      good        <= '0;
      edges       <= '0;
      rx_released <= 1'b0;
      slips       <= '0;
      slip        <= 1'b0;
    end else begin
      timer <= timer + 13'd1;
      slip  <= 1'b0;
      if (window == 16'(toril_ctrl_pkg::SLIP_WINDOW - 1)) slips <= '0;
      if (restart) begin
        state <= toril_ctrl_pkg::ST_RESET;
        cause <= toril_ctrl_pkg::CAUSE_NONE;
        timer <= '0;
        slips <= '0;
      end else case (state)
        toril_ctrl_pkg::ST_RESET:
          if (!enable) timer <= '0;
          else if (timer >= 13'(toril_ctrl_pkg::RESET_CYCLES) && txck_seen) begin
            state <= toril_ctrl_pkg::ST_CAL;
            timer <= '0;
          end else if (timer == 13'(toril_ctrl_pkg::RESET_LIMIT)) begin
            state <= toril_ctrl_pkg::ST_FAIL;
            cause <= toril_ctrl_pkg::CAUSE_RESET_TXCLK;
          end

        // A done left from an earlier search is ignored in the first cycle
        toril_ctrl_pkg::ST_CAL:
          if (timer != 0 && cal_done) begin
            timer       <= '0;
            rx_released <= 1'b0;
            edges       <= '0;
            if (cal_flagged && !flag_ignore) begin
              state <= toril_ctrl_pkg::ST_FAIL;
              cause <= cal_timed_out ? toril_ctrl_pkg::CAUSE_CAL_STEPS : toril_ctrl_pkg::CAUSE_CAL_RANGE;
            end else state <= toril_ctrl_pkg::ST_TX_PATTERN;
          end else if (timer == 13'(toril_ctrl_pkg::CAL_LIMIT)) begin
            state <= toril_ctrl_pkg::ST_FAIL;
            cause <= toril_ctrl_pkg::CAUSE_CAL_TIMEOUT;
          end

        // rx_rst falls once the far TX reports on (after RX_RST_CYCLES), and the
        // recovered logic is released once rck1g6 has been seen running
        toril_ctrl_pkg::ST_TX_PATTERN: begin
          if (peer_tx_on && timer >= 13'(toril_ctrl_pkg::RX_RST_CYCLES)) rx_released <= 1'b1;
          if (rx_released && rck_edge && edges != 3'(toril_ctrl_pkg::RCK_SEEN)) edges <= edges + 3'd1;
          if (edges == 3'(toril_ctrl_pkg::RCK_SEEN)) begin
            state <= toril_ctrl_pkg::ST_ALIGN;
            timer <= '0;
            good  <= '0;
          end else if (timer == 13'(toril_ctrl_pkg::TXP_LIMIT)) begin
            state <= toril_ctrl_pkg::ST_FAIL;
            cause <= rx_released ? toril_ctrl_pkg::CAUSE_TXP_RCLK : toril_ctrl_pkg::CAUSE_TXP_PEER;
          end
        end

        toril_ctrl_pkg::ST_ALIGN: begin
          good <= (timer >= 13'(toril_ctrl_pkg::ALIGN_FLUSH) && rx_locked && fifo_valid) ? good + 7'd1 : '0;
          if (rck_lost) begin
            state       <= toril_ctrl_pkg::ST_TX_PATTERN;
            timer       <= '0;
            rx_released <= 1'b0;
            edges       <= '0;
          end else if (good == 7'(toril_ctrl_pkg::ALIGN_STABLE)) begin
            state <= toril_ctrl_pkg::ST_CHECK;
            timer <= '0;
            good  <= '0;
          end else if (timer == 13'(toril_ctrl_pkg::ALIGN_LIMIT)) begin
            state <= toril_ctrl_pkg::ST_FAIL;
            cause <= rx_locked ? toril_ctrl_pkg::CAUSE_ALIGN_FILL : toril_ctrl_pkg::CAUSE_ALIGN_LOCK;
          end
        end

        toril_ctrl_pkg::ST_CHECK: begin
          good <= (rx_locked && fifo_valid && marker_sync && (!test || prbs_locked)) ? good + 7'd1 : '0;
          if (rck_lost) begin
            state       <= toril_ctrl_pkg::ST_TX_PATTERN;
            timer       <= '0;
            rx_released <= 1'b0;
            edges       <= '0;
          end else if (good == 7'(toril_ctrl_pkg::CHECK_WORDS)) begin
            state <= toril_ctrl_pkg::ST_LINK_UP;
            timer <= '0;
          end else if (timer == 13'(toril_ctrl_pkg::CHECK_LIMIT)) begin
            state <= toril_ctrl_pkg::ST_FAIL;
            cause <= (rx_locked && marker_sync) ? toril_ctrl_pkg::CAUSE_CHECK_PRBS
                                                 : toril_ctrl_pkg::CAUSE_CHECK_MARKER;
          end
        end

        // No time-out of its own: the slip count within a window ends it
        toril_ctrl_pkg::ST_LINK_UP:
          if (slip_now) begin
            slip  <= 1'b1;
            slips <= slips + 3'd1;
            timer <= '0;
            good  <= '0;
            if (slips == 3'(toril_ctrl_pkg::SLIP_LIMIT - 1)) begin
              state <= toril_ctrl_pkg::ST_FAIL;
              cause <= toril_ctrl_pkg::CAUSE_SLIP_LIMIT;
            end else if (rck_lost) begin
              state       <= toril_ctrl_pkg::ST_TX_PATTERN;
              rx_released <= 1'b0;
              edges       <= '0;
            end else state <= toril_ctrl_pkg::ST_ALIGN;
          end

        default: timer <= '0;
      endcase
    end

  // --------------------------------------------------------------------------
  // Outputs
  // --------------------------------------------------------------------------
  // Every output that leaves the clk domain or clears flops asynchronously
  // comes from a flop, so a change of state cannot glitch it.
  logic       running, ready, held;

  always_comb begin
    running  = state == toril_ctrl_pkg::ST_ALIGN || state == toril_ctrl_pkg::ST_CHECK ||
               state == toril_ctrl_pkg::ST_LINK_UP;
    ready    = state == toril_ctrl_pkg::ST_CHECK || state == toril_ctrl_pkg::ST_LINK_UP;
    held     = state == toril_ctrl_pkg::ST_RESET || state == toril_ctrl_pkg::ST_CAL ||
               state == toril_ctrl_pkg::ST_FAIL;
  end

  assign cal_start = state == toril_ctrl_pkg::ST_CAL && timer == 0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold    <= 1'b1;
      tx_rst  <= 1'b1;
      rx_rst  <= 1'b1;
      rx_run  <= 1'b0;
      realign <= 1'b0;
      flush   <= 1'b1;
      sb_out  <= '0;
    end else begin
      hold    <= held;
      tx_rst  <= held;
      rx_rst  <= !(running || (state == toril_ctrl_pkg::ST_TX_PATTERN && rx_released));
      rx_run  <= running;
      realign <= state == toril_ctrl_pkg::ST_ALIGN && timer < 13'(toril_ctrl_pkg::ALIGN_FLUSH);
      flush   <= !running ||
                 (state == toril_ctrl_pkg::ST_ALIGN && timer < 13'(toril_ctrl_pkg::ALIGN_FLUSH));
      sb_out[toril_ctrl_pkg::SB_TX_ON]    <= !held;
      sb_out[toril_ctrl_pkg::SB_RX_READY] <= ready;
    end

endmodule
