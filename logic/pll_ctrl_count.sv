// ============================================================================
// pll_ctrl_count.sv  band counter in the CNT_CLK domain
// ============================================================================

module pll_ctrl_count
  import pll_ctrl_pkg::*;
(
  input  logic                  cnt_clk,
  input  logic                  rst_n,
  input  logic                  gate,
  output logic [COUNT_BITS-1:0] count,
  output logic                  busy
);

  logic gate_sync;

  pll_ctrl_sync u_gate_sync (
    .clk   (cnt_clk),
    .rst_n (rst_n),
    .d     (gate),
    .q     (gate_sync)
  );

  // Reset is released on a CLK_LOGIC edge, asynchronously to CNT_CLK. This is
  // safe because the gate stays low through the start-up wait, so no flop here
  // changes state near the release.
  always_ff @(posedge cnt_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      busy  <= 1'b0;
    end else begin
      busy <= gate_sync;
      if (gate_sync && !busy)
        count <= COUNT_BITS'(1);
      else if (gate_sync && count != '1)
        count <= count + 1'b1;
    end
  end

endmodule
