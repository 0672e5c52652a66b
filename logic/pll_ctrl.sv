// ============================================================================
// pll_ctrl.sv  control logic of the sub-sampling PLL
// ============================================================================

module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       CLK_LOGIC,
  input  logic       RST_N,
  input  logic       CNT_CLK,
  input  logic       HELPER_FLAG,
  input  logic       DUTY_CMP,
  input  logic [2:0] ADDR,
  input  logic [7:0] WDATA,
  input  logic       WE,
  output logic [7:0] RDATA,
  output logic [3:0] BAND,
  output logic [5:0] TRIM,
  output logic       SSPD_EN,
  output logic       FLL_EN,
  output logic       VCTRL_PRESET,
  output logic       FLAG_CLR,
  output logic       CHOP,
  output logic       LOCKED,
  output logic       CAL_FAIL,
  output logic       CLK_READY
);

  logic                  rst_sync_n;
  logic                  core_rst_n;
  logic                  hold;
  logic                  warm;
  logic                  ref_lost;
  logic                  ref_lost_clear;
  logic                  flag_sync;
  logic                  duty_sync;
  logic                  busy_sync;
  logic                  busy;
  logic                  gate;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] last_count;

  logic                  restart;
  logic                  manual;
  logic [3:0]            manual_band;
  logic                  slip_clear;

  logic                  search_start;
  logic                  search_done;
  logic                  search_miss;
  logic                  search_stuck;

  logic                  windows_on;
  logic                  window_done;
  logic                  window_flagged;

  logic                  sar_start;
  logic                  sar_abort;
  logic                  sar_done;
  logic                  sar_fail;

  logic                  slip;
  logic                  stuck;
  logic                  acquire_timeout;
  logic                  count_miss;
  logic                  trim_fail;
  logic [2:0]            state;

  // --------------------------------------------------------------------------
  // Synchronisers
  // --------------------------------------------------------------------------

  // Reset is asserted at once and released on a CLK_LOGIC edge
  pll_ctrl_sync u_reset_sync (
    .clk   (CLK_LOGIC),
    .rst_n (RST_N),
    .d     (1'b1),
    .q     (rst_sync_n)
  );

  // The sequencer's reset also follows the reference monitor's hold, which
  // must act with CLK_LOGIC stopped. Its release waits for CLK_LOGIC.
  pll_ctrl_sync u_core_sync (
    .clk   (CLK_LOGIC),
    .rst_n (RST_N && !hold),
    .d     (1'b1),
    .q     (core_rst_n)
  );

  pll_ctrl_sync u_flag_sync (
    .clk   (CLK_LOGIC),
    .rst_n (core_rst_n),
    .d     (HELPER_FLAG),
    .q     (flag_sync)
  );

  pll_ctrl_sync u_duty_sync (
    .clk   (CLK_LOGIC),
    .rst_n (core_rst_n),
    .d     (DUTY_CMP),
    .q     (duty_sync)
  );

  pll_ctrl_sync u_busy_sync (
    .clk   (CLK_LOGIC),
    .rst_n (core_rst_n),
    .d     (busy),
    .q     (busy_sync)
  );

  // --------------------------------------------------------------------------
  // Reference monitor
  // --------------------------------------------------------------------------

  pll_ctrl_refmon u_refmon (
    .clk        (CLK_LOGIC),
    .rst_n      (rst_sync_n),
    .cnt_clk    (CNT_CLK),
    .started    (state != 3'd0),
    .lost_clear (ref_lost_clear),
    .hold       (hold),
    .warm       (warm),
    .ref_lost   (ref_lost)
  );

  // --------------------------------------------------------------------------
  // Band counter and search
  // --------------------------------------------------------------------------

  pll_ctrl_count u_count (
    .cnt_clk (CNT_CLK),
    .rst_n   (core_rst_n),
    .gate    (gate),
    .count   (count),
    .busy    (busy)
  );

  pll_ctrl_search u_search (
    .clk         (CLK_LOGIC),
    .rst_n       (core_rst_n),
    .start       (search_start),
    .manual      (manual),
    .manual_band (manual_band),
    .gate        (gate),
    .busy        (busy_sync),
    .count       (count),
    .band        (BAND),
    .last_count  (last_count),
    .done        (search_done),
    .miss        (search_miss),
    .stuck       (search_stuck)
  );

  // --------------------------------------------------------------------------
  // Lock windows and sequencer
  // --------------------------------------------------------------------------

  pll_ctrl_lock u_lock (
    .clk            (CLK_LOGIC),
    .rst_n          (core_rst_n),
    .enable         (windows_on),
    .flag           (flag_sync),
    .flag_clr       (FLAG_CLR),
    .window_done    (window_done),
    .window_flagged (window_flagged)
  );

  pll_ctrl_seq u_seq (
    .clk             (CLK_LOGIC),
    .rst_n           (core_rst_n),
    .restart         (restart),
    .slip_clear      (slip_clear),
    .skip_wait       (warm),
    .search_start    (search_start),
    .search_done     (search_done),
    .search_miss     (search_miss),
    .search_stuck    (search_stuck),
    .windows_on      (windows_on),
    .window_done     (window_done),
    .window_flagged  (window_flagged),
    .flag            (flag_sync),
    .sar_start       (sar_start),
    .sar_abort       (sar_abort),
    .sar_done        (sar_done),
    .sar_fail        (sar_fail),
    .vctrl_preset    (VCTRL_PRESET),
    .fll_en          (FLL_EN),
    .sspd_en         (SSPD_EN),
    .locked          (LOCKED),
    .cal_fail        (CAL_FAIL),
    .clk_ready       (CLK_READY),
    .slip            (slip),
    .stuck           (stuck),
    .acquire_timeout (acquire_timeout),
    .count_miss      (count_miss),
    .trim_fail       (trim_fail),
    .state           (state)
  );

  // --------------------------------------------------------------------------
  // Duty SAR and registers
  // --------------------------------------------------------------------------

  pll_ctrl_sar u_sar (
    .clk       (CLK_LOGIC),
    .rst_n     (core_rst_n),
    .start     (sar_start),
    .abort     (sar_abort),
    .clear     (restart),
    .duty_high (duty_sync),
    .trim      (TRIM),
    .chop      (CHOP),
    .done      (sar_done),
    .fail      (sar_fail)
  );

  pll_ctrl_regs u_regs (
    .clk             (CLK_LOGIC),
    .rst_n           (rst_sync_n),
    .addr            (ADDR),
    .wdata           (WDATA),
    .we              (WE),
    .rdata           (RDATA),
    .restart         (restart),
    .manual          (manual),
    .manual_band     (manual_band),
    .slip_clear      (slip_clear),
    .ref_lost_clear  (ref_lost_clear),
    .locked          (LOCKED),
    .cal_fail        (CAL_FAIL),
    .clk_ready       (CLK_READY),
    .slip            (slip),
    .stuck           (stuck),
    .acquire_timeout (acquire_timeout),
    .count_miss      (count_miss),
    .trim_fail       (trim_fail),
    .ref_lost        (ref_lost),
    .state           (state),
    .band            (BAND),
    .last_count      (last_count),
    .trim            (TRIM)
  );

endmodule
