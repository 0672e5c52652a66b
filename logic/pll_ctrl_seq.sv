// ============================================================================
// pll_ctrl_seq.sv  start-up, acquisition and lock sequencer
// ============================================================================

module pll_ctrl_seq
  import pll_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       slip_clear,
  input  logic       skip_wait,

  // Band search
  output logic       search_start,
  input  logic       search_done,
  input  logic       search_miss,
  input  logic       search_stuck,

  // Lock windows
  output logic       windows_on,
  input  logic       window_done,
  input  logic       window_flagged,
  input  logic       flag,

  // Duty SAR
  output logic       sar_start,
  output logic       sar_abort,
  input  logic       sar_done,
  input  logic       sar_fail,

  // Analog controls
  output logic       vctrl_preset,
  output logic       fll_en,
  output logic       sspd_en,

  // Status
  output logic       locked,
  output logic       cal_fail,
  output logic       clk_ready,
  output logic       slip,
  output logic       stuck,
  output logic       acquire_timeout,
  output logic       count_miss,
  output logic       trim_fail,
  output logic [2:0] state
);

  // --------------------------------------------------------------------------
  // States
  // --------------------------------------------------------------------------

  localparam logic [2:0] ST_START   = 3'd0;
  localparam logic [2:0] ST_SEARCH  = 3'd1;
  localparam logic [2:0] ST_ACQUIRE = 3'd2;
  localparam logic [2:0] ST_SETTLE  = 3'd3;
  localparam logic [2:0] ST_TRIM    = 3'd4;
  localparam logic [2:0] ST_LOCKED  = 3'd5;
  localparam logic [2:0] ST_FAILED  = 3'd6;

  localparam int TIMER_LIMIT = START_WAIT_CYCLES > ACQUIRE_LIMIT_CYCLES ?
                               START_WAIT_CYCLES : ACQUIRE_LIMIT_CYCLES;
  localparam int TIMER_BITS  = $clog2(TIMER_LIMIT + 1);
  localparam int WINDOW_MAX  = HANDOVER_QUIET_WINDOWS > LOCKED_QUIET_WINDOWS ?
                               HANDOVER_QUIET_WINDOWS : LOCKED_QUIET_WINDOWS;
  localparam int WINDOW_BITS = $clog2((WINDOW_MAX > LOSS_FLAGGED_WINDOWS ?
                                       WINDOW_MAX : LOSS_FLAGGED_WINDOWS) + 1);
  localparam int RETRY_BITS  = $clog2(ACQUIRE_RETRIES + 1);

  logic [2:0]             state_next;
  logic [TIMER_BITS-1:0]  timer;
  logic [WINDOW_BITS-1:0] quiet_count;
  logic [WINDOW_BITS-1:0] flagged_count;
  logic                   last_quiet;
  logic                   trimmed;
  logic                   forced;
  logic [RETRY_BITS-1:0]  retries;

  // --------------------------------------------------------------------------
  // Window verdicts
  // --------------------------------------------------------------------------

  logic quiet_window;
  logic flagged_window;
  logic handover;
  logic settled;
  logic loss;
  logic expired;
  logic force_handover;
  logic retry;
  logic acquire_entry;
  logic in_lock;

  always_comb begin
    quiet_window   = window_done && !window_flagged;
    flagged_window = window_done &&  window_flagged;
    handover       = quiet_window && 32'(quiet_count) + 1 >= HANDOVER_QUIET_WINDOWS;
    settled        = quiet_window && 32'(quiet_count) + 1 >= LOCKED_QUIET_WINDOWS;
    loss           = flagged_window && 32'(flagged_count) + 1 >= LOSS_FLAGGED_WINDOWS;
    expired        = 32'(timer) >= ACQUIRE_LIMIT_CYCLES - 1;
    force_handover = state == ST_ACQUIRE && expired && !forced;
    retry          = 32'(retries) < ACQUIRE_RETRIES;
    in_lock        = state == ST_TRIM || state == ST_LOCKED;
  end

  // --------------------------------------------------------------------------
  // Next state
  // --------------------------------------------------------------------------

  always_comb begin
    state_next = state;

    case (state)
      // The wait is skipped after a lost reference, because the VCO has been
      // running all along
      ST_START:
        if (32'(timer) >= START_WAIT_CYCLES - 1 || skip_wait)
          state_next = ST_SEARCH;

      ST_SEARCH:
        if (search_done)
          state_next = (search_stuck || search_miss) ? ST_FAILED : ST_ACQUIRE;

      // A helper parked with its flag set ahead of its first pump pulse never
      // gives a quiet window, so the first expiry hands over anyway. LOCKED
      // still needs quiet windows, which a helper far from lock cannot give.
      ST_ACQUIRE:
        if (force_handover)
          state_next = ST_SETTLE;
        else if (expired)
          state_next = retry ? ST_SEARCH : ST_FAILED;
        else if (handover)
          state_next = ST_SETTLE;

      ST_SETTLE:
        if (expired)
          state_next = retry ? ST_SEARCH : ST_FAILED;
        else if (loss)
          state_next = ST_ACQUIRE;
        else if (settled)
          state_next = trimmed ? ST_LOCKED : ST_TRIM;

      ST_TRIM:
        if (loss)
          state_next = ST_ACQUIRE;
        else if (sar_done)
          state_next = ST_LOCKED;

      ST_LOCKED:
        if (loss)
          state_next = ST_ACQUIRE;

      default:
        state_next = ST_FAILED;
    endcase

    if (restart)
      state_next = ST_SEARCH;
  end

  assign search_start  = state_next == ST_SEARCH && (state != ST_SEARCH || restart);
  assign sar_start     = state_next == ST_TRIM && state != ST_TRIM;
  assign sar_abort     = state == ST_TRIM && state_next != ST_TRIM && !sar_done;
  assign windows_on    = state == ST_ACQUIRE || state == ST_SETTLE || in_lock;
  assign acquire_entry = state_next == ST_ACQUIRE && state != ST_ACQUIRE && state != ST_SETTLE;

  // --------------------------------------------------------------------------
  // State, timers and window counts
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= ST_START;
      timer         <= '0;
      quiet_count   <= '0;
      flagged_count <= '0;
      last_quiet    <= 1'b0;
      trimmed       <= 1'b0;
      forced        <= 1'b0;
      retries       <= '0;
    end else begin
      state <= state_next;

      // The acquisition bound runs on across handover and back, so a loop
      // that keeps losing the sampler still ends in a retry. A forced
      // handover starts a second bound.
      if (acquire_entry || force_handover)
        timer <= '0;
      else if (32'(timer) < TIMER_LIMIT)
        timer <= timer + 1'b1;

      if (acquire_entry)
        forced <= 1'b0;
      else if (force_handover)
        forced <= 1'b1;

      if (state_next != state || flagged_window)
        quiet_count <= '0;
      else if (quiet_window && quiet_count != '1)
        quiet_count <= quiet_count + 1'b1;

      if (state_next != state || quiet_window)
        flagged_count <= '0;
      else if (flagged_window && flagged_count != '1)
        flagged_count <= flagged_count + 1'b1;

      // The synchronised flag drops CLK_READY at once. Only a window judged
      // quiet after it raises it again.
      if (flag)
        last_quiet <= 1'b0;
      else if (window_done)
        last_quiet <= !window_flagged;
      else if (!windows_on)
        last_quiet <= 1'b0;

      if (restart)
        trimmed <= 1'b0;
      else if (sar_done && !sar_fail)
        trimmed <= 1'b1;

      if (restart || state_next == ST_TRIM || state_next == ST_LOCKED)
        retries <= '0;
      else if (expired && (state == ST_ACQUIRE || state == ST_SETTLE) && state_next == ST_SEARCH)
        retries <= retries + 1'b1;
    end
  end

  // --------------------------------------------------------------------------
  // Status flags
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slip            <= 1'b0;
      stuck           <= 1'b0;
      acquire_timeout <= 1'b0;
      count_miss      <= 1'b0;
      trim_fail       <= 1'b0;
    end else begin
      if (in_lock && flagged_window)
        slip <= 1'b1;
      else if (slip_clear)
        slip <= 1'b0;

      if (restart) begin
        stuck           <= 1'b0;
        acquire_timeout <= 1'b0;
        count_miss      <= 1'b0;
        trim_fail       <= 1'b0;
      end else begin
        if (state == ST_SEARCH && search_done) begin
          stuck      <= search_stuck;
          count_miss <= search_miss && !search_stuck;
        end
        if (state_next == ST_FAILED && (state == ST_ACQUIRE || state == ST_SETTLE))
          acquire_timeout <= 1'b1;
        if (sar_done)
          trim_fail <= sar_fail;
      end
    end
  end

  // --------------------------------------------------------------------------
  // Registered outputs
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      vctrl_preset <= 1'b1;
      fll_en       <= 1'b0;
      sspd_en      <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      clk_ready    <= 1'b0;
    end else begin
      vctrl_preset <= state == ST_START || state == ST_SEARCH || state == ST_FAILED;
      fll_en       <= state == ST_ACQUIRE || state == ST_SETTLE || in_lock;
      sspd_en      <= state == ST_SETTLE || in_lock;
      locked       <= in_lock;
      cal_fail     <= stuck || acquire_timeout || count_miss || trim_fail;
      clk_ready    <= state == ST_LOCKED && trimmed && last_quiet && !flag;
    end
  end

endmodule
