// ============================================================================
// pll_ctrl_lock.sv  lock-detection windows on HELPER_FLAG
// ============================================================================

module pll_ctrl_lock
  import pll_ctrl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic flag,
  output logic flag_clr,
  output logic window_done,
  output logic window_flagged
);

  localparam int PHASE_BITS = $clog2(LOCK_WINDOW_CYCLES);

  logic [PHASE_BITS-1:0] phase;
  logic                  primed;
  logic                  last;

  assign last = phase == PHASE_BITS'(LOCK_WINDOW_CYCLES - 1);

  // FLAG_CLR is high in the first cycle of every window and whenever the
  // windows are off. HELPER_FLAG is sticky, so the synchronised flag seen one
  // cycle after FLAG_CLR still holds the previous window's value and is the
  // window's verdict. Reading it any earlier would miss a pulse in the last
  // cycles of the window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= '0;
      primed         <= 1'b0;
      flag_clr       <= 1'b1;
      window_done    <= 1'b0;
      window_flagged <= 1'b0;
    end else if (!enable) begin
      phase          <= '0;
      primed         <= 1'b0;
      flag_clr       <= 1'b1;
      window_done    <= 1'b0;
      window_flagged <= 1'b0;
    end else begin
      phase          <= last ? '0 : phase + 1'b1;
      flag_clr       <= last;
      window_done    <= primed && phase == PHASE_BITS'(1);
      window_flagged <= flag;
      if (last)
        primed <= 1'b1;
    end
  end

endmodule
