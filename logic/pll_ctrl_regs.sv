// ============================================================================
// pll_ctrl_regs.sv  control and status registers
// ============================================================================

module pll_ctrl_regs
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [2:0]            addr,
  input  logic [7:0]            wdata,
  input  logic                  we,
  output logic [7:0]            rdata,

  // Control
  output logic                  restart,
  output logic                  manual,
  output logic [3:0]            manual_band,
  output logic                  slip_clear,
  output logic                  ref_lost_clear,

  // Status
  input  logic                  locked,
  input  logic                  cal_fail,
  input  logic                  clk_ready,
  input  logic                  slip,
  input  logic                  stuck,
  input  logic                  acquire_timeout,
  input  logic                  count_miss,
  input  logic                  trim_fail,
  input  logic                  ref_lost,
  input  logic [2:0]            state,
  input  logic [3:0]            band,
  input  logic [COUNT_BITS-1:0] last_count,
  input  logic [5:0]            trim
);

  // --------------------------------------------------------------------------
  // Register map
  // --------------------------------------------------------------------------

  localparam logic [2:0] ADDR_CONTROL    = 3'd0;
  localparam logic [2:0] ADDR_STATUS     = 3'd1;
  localparam logic [2:0] ADDR_STATE      = 3'd2;
  localparam logic [2:0] ADDR_BAND       = 3'd3;
  localparam logic [2:0] ADDR_COUNT_LOW  = 3'd4;
  localparam logic [2:0] ADDR_COUNT_HIGH = 3'd5;
  localparam logic [2:0] ADDR_TRIM       = 3'd6;
  localparam logic [2:0] ADDR_MONITOR    = 3'd7;

  logic [15:0] count_wide;

  assign count_wide = 16'(last_count);

  // --------------------------------------------------------------------------
  // Writes
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart        <= 1'b0;
      manual         <= 1'b0;
      manual_band    <= 4'd8;
      slip_clear     <= 1'b0;
      ref_lost_clear <= 1'b0;
    end else begin
      restart        <= we && addr == ADDR_CONTROL && wdata[0];
      slip_clear     <= we && addr == ADDR_STATUS  && wdata[3];
      ref_lost_clear <= we && addr == ADDR_MONITOR && wdata[0];
      if (we && addr == ADDR_CONTROL) begin
        manual      <= wdata[1];
        manual_band <= wdata[7:4];
      end
    end
  end

  // --------------------------------------------------------------------------
  // Reads, one cycle after the address
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
    end else begin
      case (addr)
        ADDR_CONTROL:    rdata <= {manual_band, 2'b00, manual, 1'b0};
        ADDR_STATUS:     rdata <= {trim_fail, count_miss, acquire_timeout, stuck,
                                   slip, clk_ready, cal_fail, locked};
        ADDR_STATE:      rdata <= {5'd0, state};
        ADDR_BAND:       rdata <= {4'd0, band};
        ADDR_COUNT_LOW:  rdata <= count_wide[7:0];
        ADDR_COUNT_HIGH: rdata <= count_wide[15:8];
        ADDR_TRIM:       rdata <= {2'd0, trim};
        ADDR_MONITOR:    rdata <= {7'd0, ref_lost};
        default:         rdata <= 8'd0;
      endcase
    end
  end

endmodule
