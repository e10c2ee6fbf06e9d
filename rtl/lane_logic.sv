// ============================================================================
// lane_logic.sv: one lane's framing, checks, calibration and training
// ============================================================================
module lane_logic
 (input  logic            clk,
  input  logic            ck1g6,
  input  logic            rst_n,
  // control
  input  logic            enable,
  input  logic            restart,
  input  logic            test,
  input  logic            prbs15,
  input  logic            flag_ignore,
  input  logic [2:0]      trim_force,
  // registers, bus registered in regs
  input  logic            reg_select,
  input  logic            reg_write,
  input  logic [4:0]      reg_group,
  input  logic [2:0][6:0] reg_trim,
  output logic [31:0]     reg_read,
  // user data, clk domain
  input  logic [15:0]     tx_data,
  output logic            tx_take,
  output logic [15:0]     rx_data,
  output logic            rx_valid,
  // analog lane
  output logic [7:0]      d,
  input  logic [7:0]      q,
  input  logic            rck1g6,
  input  logic [2:0]      cmp,
  output logic            cal,
  output logic            hold,
  output logic            rx_rst,
  output logic            tx_rst,
  output logic [2:0][6:0] trim,
  input  logic [1:0]      sb_in,
  output logic [1:0]      sb_out,
  // summary
  output logic [2:0]      state,
  output logic            cal_done);

  logic [2:0][6:0] trim_value, cal_trim;
  logic [2:0]      cal_flag, cal_timeout;
  logic [9:0]      cal_cycles;
  logic [3:0]      cause, rx_offset, fill;
  logic [15:0]     errors;
  logic [1:0]      peer;
  logic            slip, rx_locked, marker_sync, prbs_locked, overflow, underflow;

  // --------------------------------------------------------------------------
  // Resets
  // --------------------------------------------------------------------------
  // Each domain releases its reset through two flops. tx_rst and rx_run join
  // the raw reset on the asynchronous side, and both are flop outputs.
  logic [1:0] clk_rst, tx_rst_sync, rck_por_sync, rck_rst_sync;
  logic       clk_rst_n, tx_gear_rst_n, rck_por_n, rck_rst_n;
  logic       rx_run, tx_arst_n, rck_arst_n;

  assign tx_arst_n  = rst_n && !tx_rst;
  assign rck_arst_n = rst_n && rx_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_rst <= '0;
    else clk_rst <= {clk_rst[0], 1'b1};

  always_ff @(posedge ck1g6 or negedge tx_arst_n)
    if (!tx_arst_n) tx_rst_sync <= '0;
    else tx_rst_sync <= {tx_rst_sync[0], 1'b1};

  always_ff @(posedge rck1g6 or negedge rst_n)
    if (!rst_n) rck_por_sync <= '0;
    else rck_por_sync <= {rck_por_sync[0], 1'b1};

  always_ff @(posedge rck1g6 or negedge rck_arst_n)
    if (!rck_arst_n) rck_rst_sync <= '0;
    else rck_rst_sync <= {rck_rst_sync[0], 1'b1};

  assign clk_rst_n     = clk_rst[1];
  assign tx_gear_rst_n = tx_rst_sync[1];
  assign rck_por_n     = rck_por_sync[1];
  assign rck_rst_n     = rck_rst_sync[1];

  // --------------------------------------------------------------------------
  // Clock activity
  // --------------------------------------------------------------------------
  // Bit 2 of a counter changes every two clk cycles at 1.6 GHz, so a synchroniser
  // at 800 MHz sees every change whatever the phase.
  logic [2:0] txck_count, rck_count;
  logic [2:0] txck_sync, rck_sync;
  logic [4:0] txck_quiet;
  logic       txck_seen, rck_edge;

  always_ff @(posedge ck1g6 or negedge rst_n)
    if (!rst_n) txck_count <= '0;
    else txck_count <= txck_count + 3'd1;

  always_ff @(posedge rck1g6 or negedge rck_por_n)
    if (!rck_por_n) rck_count <= '0;
    else rck_count <= rck_count + 3'd1;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      txck_sync  <= '0;
      rck_sync   <= '0;
      txck_quiet <= 5'(toril_ctrl_pkg::RCK_LOST);
    end else begin
      txck_sync <= {txck_sync[1:0], txck_count[2]};
      rck_sync  <= {rck_sync[1:0], rck_count[2]};
      if (txck_sync[2] != txck_sync[1]) txck_quiet <= '0;
      else if (txck_quiet != 5'(toril_ctrl_pkg::RCK_LOST)) txck_quiet <= txck_quiet + 5'd1;
    end

  assign txck_seen = txck_quiet != 5'(toril_ctrl_pkg::RCK_LOST);
  assign rck_edge  = rck_sync[2] != rck_sync[1];

  // --------------------------------------------------------------------------
  // Sideband and lock, two flops
  // --------------------------------------------------------------------------
  logic [1:0] peer_sync1;
  logic       locked_rck, locked_sync1;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      peer_sync1   <= '0;
      peer         <= '0;
      locked_sync1 <= 1'b0;
      rx_locked    <= 1'b0;
    end else begin
      peer_sync1   <= sb_in;
      peer         <= peer_sync1;
      locked_sync1 <= locked_rck;
      rx_locked    <= locked_sync1;
    end

  // --------------------------------------------------------------------------
  // Calibration
  // --------------------------------------------------------------------------
  logic cal_start;

  offset_cal #(.N(3)) u_cal
   (.clk     (clk),
    .rst_n   (clk_rst_n),
    .start   (cal_start),
    .cmp     (cmp),
    .cal     (cal),
    .done    (cal_done),
    .trim    (cal_trim),
    .flag    (cal_flag),
    .timeout (cal_timeout),
    .cycles  (cal_cycles));

  always_comb
    for (int k = 0; k < 3; k++) trim[k] = trim_force[k] ? trim_value[k] : cal_trim[k];

  // --------------------------------------------------------------------------
  // Sequencer
  // --------------------------------------------------------------------------
  logic fifo_valid, marker_miss, prbs_lost, realign, flush;

  train_seq u_seq
   (.clk           (clk),
    .rst_n         (clk_rst_n),
    .enable        (enable),
    .restart       (restart),
    .test          (test),
    .flag_ignore   (flag_ignore),
    .txck_seen     (txck_seen),
    .cal_done      (cal_done),
    .cal_flagged   (|cal_flag),
    .cal_timed_out (|cal_timeout),
    .peer_tx_on    (peer[toril_ctrl_pkg::SB_TX_ON]),
    .rck_edge      (rck_edge),
    .rx_locked     (rx_locked),
    .fifo_valid    (fifo_valid),
    .marker_sync   (marker_sync),
    .marker_miss   (marker_miss),
    .prbs_locked   (prbs_locked),
    .prbs_lost     (prbs_lost),
    .state         (state),
    .cause         (cause),
    .slip          (slip),
    .cal_start     (cal_start),
    .hold          (hold),
    .tx_rst        (tx_rst),
    .rx_rst        (rx_rst),
    .rx_run        (rx_run),
    .realign       (realign),
    .flush         (flush),
    .sb_out        (sb_out));

  // --------------------------------------------------------------------------
  // Transmit pattern
  // --------------------------------------------------------------------------
  // Training is MARKER in every word, and data is MARKER in slot 0 of every
  // PERIOD words. The mode changes only before slot 0, so the far end's first
  // non-marker word after training is slot 1.
  logic [4:0]  tx_slot;
  logic        data_mode, marker_slot, prbs_en;
  logic [15:0] prbs_word, tx_word;

  assign marker_slot = !data_mode || tx_slot == 0;
  assign prbs_en     = !(data_mode && tx_slot == 0);
  assign tx_take     = data_mode && tx_slot != 0 && !test;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      tx_slot   <= '0;
      data_mode <= 1'b0;
      tx_word   <= toril_pkg::MARKER;
    end else begin
      tx_slot <= tx_slot + 5'd1;
      if (tx_slot == 5'(toril_pkg::PERIOD - 1)) data_mode <= peer[toril_ctrl_pkg::SB_RX_READY] && !tx_rst;
      tx_word <= marker_slot ? toril_pkg::MARKER : (test ? prbs_word : tx_data);
    end

  prbs_gen u_prbs_gen
   (.clk   (clk),
    .rst_n (clk_rst_n),
    .en    (prbs_en),
    .mode  (prbs15),
    .word  (prbs_word));

  tx_gear u_tx_gear
   (.ck1g6 (ck1g6),
    .rst_n (tx_gear_rst_n),
    .word  (tx_word),
    .d     (d));

  // --------------------------------------------------------------------------
  // Receive path
  // --------------------------------------------------------------------------
  logic [15:0] rx_word;
  logic        rx_marker, rx_word_valid;
  logic [16:0] fifo_word;

  rx_gear u_rx_gear
   (.rck     (rck1g6),
    .rst_n   (rck_rst_n),
    .q       (q),
    .realign (realign),
    .word    (rx_word),
    .marker  (rx_marker),
    .valid   (rx_word_valid),
    .locked  (locked_rck),
    .offset  (rx_offset));

  afifo #(.W(17), .DEPTH(toril_pkg::FIFO_DEPTH)) u_fifo
   (.wclk      (rck1g6),
    .wrst_n    (rck_rst_n),
    .we        (rx_word_valid),
    .wdata     ({rx_marker, rx_word}),
    .rclk      (clk),
    .rrst_n    (clk_rst_n),
    .flush     (flush),
    .rdata     (fifo_word),
    .rvalid    (fifo_valid),
    .fill      (fill),
    .overflow  (overflow),
    .underflow (underflow));

  // --------------------------------------------------------------------------
  // Marker slot check
  // --------------------------------------------------------------------------
  // The slot count starts at the first non-marker word after a marker. From
  // then on slot 0 must hold a marker, and a data word equal to MARKER in any
  // other slot is data.
  logic [4:0] rx_slot;
  logic       marker_before, checking, data_word;

  assign checking  = state == toril_ctrl_pkg::ST_CHECK || state == toril_ctrl_pkg::ST_LINK_UP;
  assign data_word = fifo_valid && marker_sync && rx_slot != 0;

  always_ff @(posedge clk or negedge clk_rst_n)
    if (!clk_rst_n) begin
      rx_slot       <= '0;
      marker_sync   <= 1'b0;
      marker_before <= 1'b0;
      marker_miss   <= 1'b0;
    end else begin
      marker_miss <= 1'b0;
      if (!checking) begin
        marker_sync   <= 1'b0;
        marker_before <= 1'b0;
      end else if (fifo_valid) begin
        marker_before <= fifo_word[16];
        if (!marker_sync) begin
          if (marker_before && !fifo_word[16]) begin
            marker_sync <= 1'b1;
            rx_slot     <= 5'd2;
          end
        end else begin
          rx_slot <= rx_slot + 5'd1;
          if (rx_slot == 0 && !fifo_word[16]) begin
            marker_sync <= 1'b0;
            marker_miss <= 1'b1;
          end
        end
      end
    end

  // --------------------------------------------------------------------------
  // PRBS check and user data out
  // --------------------------------------------------------------------------
  prbs_chk u_prbs_chk
   (.clk    (clk),
    .rst_n  (clk_rst_n),
    .en     (data_word),
    .mode   (prbs15),
    .word   (fifo_word[15:0]),
    .locked (prbs_locked),
    .lost   (prbs_lost),
    .errors (errors));

  assign rx_data  = fifo_word[15:0];
  assign rx_valid = data_word && state == toril_ctrl_pkg::ST_LINK_UP;

  // --------------------------------------------------------------------------
  // Registers
  // --------------------------------------------------------------------------
  lane_regs u_regs
   (.clk         (clk),
    .rst_n       (clk_rst_n),
    .select      (reg_select),
    .write       (reg_write),
    .group       (reg_group),
    .write_trim  (reg_trim),
    .read_word   (reg_read),
    .trim_value  (trim_value),
    .state       (state),
    .cause       (cause),
    .slip        (slip),
    .cal_done    (cal_done),
    .trim        (trim),
    .cal_trim    (cal_trim),
    .cal_flag    (cal_flag),
    .cal_timeout (cal_timeout),
    .cal_cycles  (cal_cycles),
    .rx_locked   (rx_locked),
    .marker_sync (marker_sync),
    .prbs_locked (prbs_locked),
    .errors      (errors),
    .rx_offset   (rx_offset),
    .fill        (fill),
    .overflow    (overflow),
    .underflow   (underflow),
    .peer        (peer));

endmodule
