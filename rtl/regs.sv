// ============================================================================
// regs.sv: bus port and shared registers of the eight lanes
// ============================================================================
module regs
 #(parameter int LANES = 8)
 (input  logic                        clk,
  input  logic                        rst_n,
  // bus
  input  logic [7:0]                  addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]                 wdata,        // no register takes the top byte
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                        we,
  output logic [31:0]                 rdata,
  // shared controls
  output logic [LANES-1:0]            enable,
  output logic [LANES-1:0]            restart,
  output logic                        test,
  output logic                        prbs15,
  output logic                        flag_ignore,
  output logic [LANES-1:0][2:0]       trim_force,
  // each lane's registers (lane_regs)
  output logic [LANES-1:0]            reg_select,
  output logic                        reg_write,
  output logic [4:0]                  reg_group,
  output logic [2:0][6:0]             reg_trim,
  input  logic [LANES-1:0][31:0]      reg_read,
  // summary
  input  logic [LANES-1:0][2:0]       state,
  input  logic [LANES-1:0]            cal_done);

  // --------------------------------------------------------------------------
  // Address map
  // --------------------------------------------------------------------------
  // Group 0 holds the shared registers. Groups 2 and up hold one register a
  // lane, in lane_regs (toril_ctrl_pkg).
  localparam logic [7:0]  A_ID      = 8'h00;
  localparam logic [7:0]  A_CONTROL = 8'h01;
  localparam logic [7:0]  A_RESTART = 8'h02;
  localparam logic [7:0]  A_FORCE   = 8'h03;
  localparam logic [7:0]  A_SUMMARY = 8'h04;
  localparam logic [31:0] ID        = 32'h544F_5231;

  logic [7:0]  bus_addr;
  logic [23:0] bus_wdata;
  logic        bus_we;
  logic [2:0]  lane;

  // --------------------------------------------------------------------------
  // Bus, registered at the port
  // --------------------------------------------------------------------------
  // The bus's far side may take 40 % of the clk period, so nothing decodes
  // its address before a flop.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bus_addr  <= '0;
      bus_wdata <= '0;
      bus_we    <= 1'b0;
    end else begin
      bus_addr  <= addr;
      bus_wdata <= wdata[23:0];
      bus_we    <= we;
    end

  assign lane      = bus_addr[2:0];
  assign reg_write = bus_we;
  assign reg_group = bus_addr[7:3];
  assign reg_trim  = {bus_wdata[22:16], bus_wdata[14:8], bus_wdata[6:0]};

  always_comb
    for (int i = 0; i < LANES; i++) reg_select[i] = 32'(lane) == i;

  // --------------------------------------------------------------------------
  // Shared registers
  // --------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable      <= '1;
      restart     <= '0;
      test        <= 1'b0;
      prbs15      <= 1'b0;
      flag_ignore <= 1'b0;
      trim_force  <= '0;
    end else begin
      restart <= '0;
      if (bus_we) begin
        if (bus_addr == A_CONTROL) begin
          enable      <= bus_wdata[LANES-1:0];
          test        <= bus_wdata[8];
          prbs15      <= bus_wdata[9];
          flag_ignore <= bus_wdata[10];
        end
        if (bus_addr == A_RESTART) restart <= bus_wdata[LANES-1:0];
        if (bus_addr == A_FORCE) trim_force <= bus_wdata[3*LANES-1:0];
      end
    end

  // --------------------------------------------------------------------------
  // Reads, two cycles after the address
  // --------------------------------------------------------------------------
  logic [31:0] read_word;

  always_comb begin
    logic [LANES-1:0] up, failed;
    for (int i = 0; i < LANES; i++) begin
      up[i]     = state[i] == toril_ctrl_pkg::ST_LINK_UP;
      failed[i] = state[i] == toril_ctrl_pkg::ST_FAIL;
    end
    case (bus_addr)
      A_ID:      read_word = ID;
      A_CONTROL: read_word = 32'({flag_ignore, prbs15, test, 8'(enable)});
      A_FORCE:   read_word = 32'(trim_force);
      A_SUMMARY: read_word = 32'({8'(cal_done), 8'(failed), 8'(up)});
      default:   read_word = 32'(lane) < LANES && reg_group != 5'd0 ? reg_read[lane] : '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else rdata <= read_word;

endmodule
