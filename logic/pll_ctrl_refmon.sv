// ============================================================================
// pll_ctrl_refmon.sv  reference monitor clocked by CNT_CLK
// ============================================================================

module pll_ctrl_refmon
  import pll_ctrl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic cnt_clk,
  input  logic started,
  input  logic lost_clear,
  output logic hold,
  output logic warm,
  output logic ref_lost
);

  localparam int SAME_BITS = $clog2(REF_STOP_SAMPLES);
  localparam int HELD_BITS = $clog2(REF_HOLD_LIMIT_CYCLES);

  logic [1:0]           gray;
  logic                 monitor_rst_n;
  logic [1:0]           gray_meta;
  logic [1:0]           gray_sampled;
  logic [1:0]           gray_previous;
  logic                 armed;
  logic [SAME_BITS-1:0] same;
  logic                 lost;
  logic                 lost_sync;
  logic [HELD_BITS-1:0] held;
  logic                 dead;

  // --------------------------------------------------------------------------
  // CLK_LOGIC divided by four
  // --------------------------------------------------------------------------

  // Two toggles in quadrature rather than one. In lock CNT_CLK is exactly half
  // of CLK_LOGIC, so the edges of a single CLK_LOGIC/4 toggle can sit on the
  // sampling edge and read as equal samples; the other bit of the Gray count
  // then lies a quarter period away and changes at every sample.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      gray <= 2'b00;
    else
      gray <= {gray[0], !gray[1]};
  end

  // --------------------------------------------------------------------------
  // Monitor in the CNT_CLK domain
  // --------------------------------------------------------------------------

  pll_ctrl_sync u_reset_sync (
    .clk   (cnt_clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (monitor_rst_n)
  );

  // The monitor arms on the first change that it sees, because its own reset
  // is released some CNT_CLK cycles before the count reaches it.
  always_ff @(posedge cnt_clk or negedge monitor_rst_n) begin
    if (!monitor_rst_n) begin
      gray_meta     <= 2'b00;
      gray_sampled  <= 2'b00;
      gray_previous <= 2'b00;
      armed         <= 1'b0;
      same          <= '0;
      lost          <= 1'b0;
    end else begin
      gray_meta     <= gray;
      gray_sampled  <= gray_meta;
      gray_previous <= gray_sampled;

      if (gray_sampled != gray_previous) begin
        armed <= 1'b1;
        same  <= '0;
        lost  <= 1'b0;
      end else if (armed) begin
        if (32'(same) >= REF_STOP_SAMPLES - 2)
          lost <= 1'b1;
        else
          same <= same + 1'b1;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Hold, its bound and the sticky status bit
  // --------------------------------------------------------------------------

  pll_ctrl_sync u_lost_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (lost),
    .q     (lost_sync)
  );

  // A hold that outlasts REF_HOLD_LIMIT_CYCLES of a running CLK_LOGIC means
  // that CNT_CLK has stopped behind it. The hold is then dropped, so the
  // search watchdog can end the sequence with STUCK.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held     <= '0;
      dead     <= 1'b0;
      ref_lost <= 1'b0;
      warm     <= 1'b0;
    end else begin
      if (!lost_sync) begin
        held <= '0;
        dead <= 1'b0;
      end else if (32'(held) >= REF_HOLD_LIMIT_CYCLES - 1)
        dead <= 1'b1;
      else
        held <= held + 1'b1;

      if (lost_sync)
        ref_lost <= 1'b1;
      else if (lost_clear)
        ref_lost <= 1'b0;

      if (started)
        warm <= 1'b1;
    end
  end

  assign hold = lost && !dead;

endmodule
