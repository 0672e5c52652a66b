// ============================================================================
// tb_reset.sv  no unknown output of pll_ctrl from reset on
// ============================================================================

`timescale 1ns / 1ps

module tb_reset;

  localparam int CHECK_CYCLES = 3000;

  logic       clk_logic = 1'b0;
  logic       rst_n;
  logic       cnt_clk   = 1'bx;
  logic       helper_flag;
  logic       duty_cmp;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic       we;

  logic [7:0] rdata;
  logic [3:0] band;
  logic [5:0] trim;
  logic       sspd_en, fll_en, vctrl_preset, flag_clr, chop, locked, cal_fail, clk_ready;

  int         unknowns = 0;

  pll_ctrl dut (
    .CLK_LOGIC    (clk_logic),
    .RST_N        (rst_n),
    .CNT_CLK      (cnt_clk),
    .HELPER_FLAG  (helper_flag),
    .DUTY_CMP     (duty_cmp),
    .ADDR         (addr),
    .WDATA        (wdata),
    .WE           (we),
    .RDATA        (rdata),
    .BAND         (band),
    .TRIM         (trim),
    .SSPD_EN      (sspd_en),
    .FLL_EN       (fll_en),
    .VCTRL_PRESET (vctrl_preset),
    .FLAG_CLR     (flag_clr),
    .CHOP         (chop),
    .LOCKED       (locked),
    .CAL_FAIL     (cal_fail),
    .CLK_READY    (clk_ready)
  );

  // --------------------------------------------------------------------------
  // Check of every output
  // --------------------------------------------------------------------------

  logic [33:0] outputs;

  assign outputs = {rdata, band, trim, sspd_en, fll_en, vctrl_preset, flag_clr,
                    chop, locked, cal_fail, clk_ready};

  // The monitor's hold resets the sequencer, so it is checked with the outputs
  logic [3:0] monitor;

  assign monitor = {dut.hold, dut.warm, dut.ref_lost, dut.core_rst_n};

  task automatic check(input string when);
    if ($isunknown(outputs) || $isunknown(monitor)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown output %b monitor %b %s at %0t", outputs, monitor, when, $time);
    end
  endtask

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  always #5 clk_logic = !clk_logic;

  initial begin
    // Every input but the clock is unknown while reset is held
    helper_flag = 1'bx;
    duty_cmp    = 1'bx;
    addr        = 3'bxxx;
    wdata       = 8'hxx;
    we          = 1'bx;

    // Reset is asserted after time zero so that the asynchronous reset sees
    // an edge in every simulator
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 check("in reset");
    repeat (4) @(posedge clk_logic);
    #1 check("in reset");

    helper_flag = 1'b0;
    duty_cmp    = 1'b0;
    addr        = 3'd1;
    wdata       = 8'h00;
    we          = 1'b0;
    cnt_clk     = 1'b0;
    @(negedge clk_logic);
    rst_n = 1'b1;

    // Count clock running, then stopped, with the address walking the map
    for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
      @(posedge clk_logic);
      #1 check("after reset");
      addr = 3'(cycle);
      if (cycle < CHECK_CYCLES / 2)
        cnt_clk = !cnt_clk;
    end

    if (unknowns == 0)
      $display("reset_test PASS %0d cycles", CHECK_CYCLES);
    else
      $display("reset_test FAIL %0d unknown samples", unknowns);
    $finish;
  end

endmodule
