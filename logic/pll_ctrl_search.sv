// ============================================================================
// pll_ctrl_search.sv  binary band search on the CNT_CLK count
// ============================================================================

module pll_ctrl_search
  import pll_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  manual,
  input  logic [3:0]            manual_band,

  // Counter handshake
  output logic                  gate,
  input  logic                  busy,
  input  logic [COUNT_BITS-1:0] count,

  // Result
  output logic [3:0]            band,
  output logic [COUNT_BITS-1:0] last_count,
  output logic                  done,
  output logic                  miss,
  output logic                  stuck
);

  localparam int TIMER_BITS = $clog2(WATCHDOG_CYCLES);

  typedef enum logic [1:0] {
    IDLE,
    OPEN,
    CLOSE,
    DRAIN
  } phase_t;

  phase_t                  phase;
  logic [TIMER_BITS-1:0]   timer;
  logic                    busy_seen;
  logic [1:0]              bit_index;
  logic [3:0]              result;
  logic                    extra;
  logic                    stale;
  logic                    pending;
  logic [3:0]              best_band;
  logic [COUNT_BITS-1:0]   best_error;

  // --------------------------------------------------------------------------
  // Evaluation of a finished window
  // --------------------------------------------------------------------------

  logic                    expired;
  logic                    in_window;
  logic                    fast;
  logic [COUNT_BITS-1:0]   error;
  logic                    better;
  logic [3:0]              next_result;
  logic [3:0]              chosen_band;
  logic [COUNT_BITS-1:0]   chosen_error;

  always_comb begin
    expired      = timer >= TIMER_BITS'(WATCHDOG_CYCLES - 1);
    in_window    = phase == OPEN || phase == CLOSE;
    fast         = count > COUNT_BITS'(COUNT_TARGET);
    error        = fast ? count - COUNT_BITS'(COUNT_TARGET) : COUNT_BITS'(COUNT_TARGET) - count;
    better       = error < best_error;
    chosen_band  = better ? band  : best_band;
    chosen_error = better ? error : best_error;

    // A fast count keeps the trial bit, because frequency falls as the code rises
    next_result  = fast ? band : result;
  end

  // --------------------------------------------------------------------------
  // Window sequence
  // --------------------------------------------------------------------------

  // A start during a window lets that window run to its end and discards its
  // count. Cutting the gate short could leave a pulse too brief for CNT_CLK to
  // see, and the next window would then go on counting from the old one.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= IDLE;
      timer      <= '0;
      busy_seen  <= 1'b0;
      bit_index  <= 2'd3;
      result     <= 4'd0;
      extra      <= 1'b0;
      stale      <= 1'b0;
      pending    <= 1'b0;
      best_band  <= 4'd8;
      best_error <= '1;
      gate       <= 1'b0;
      band       <= 4'd8;
      last_count <= '0;
      done       <= 1'b0;
      miss       <= 1'b0;
      stuck      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        miss       <= 1'b0;
        stuck      <= 1'b0;
        bit_index  <= 2'd3;
        result     <= 4'd0;
        extra      <= 1'b0;
        best_band  <= 4'd8;
        best_error <= '1;
        band       <= manual ? manual_band : 4'd8;
        done       <= manual;
        pending    <= !manual && in_window;
        stale      <= in_window;
        if (!in_window) begin
          timer <= '0;
          if (manual)
            phase <= IDLE;
          else
            phase <= DRAIN;
        end
      end

      case (phase)

        // A window opens only once the counter reports idle. A count clock
        // that stopped with the gate open leaves the counter busy, and its
        // count would otherwise go on into the new window when it resumes.
        DRAIN: begin
          if (!start) begin
            if (!busy) begin
              timer     <= '0;
              busy_seen <= 1'b0;
              gate      <= 1'b1;
              phase     <= OPEN;
            end else if (expired) begin
              band  <= best_band;
              stuck <= 1'b1;
              done  <= 1'b1;
              phase <= IDLE;
            end else begin
              timer <= timer + 1'b1;
            end
          end
        end

        OPEN: begin
          timer <= timer + 1'b1;
          if (busy)
            busy_seen <= 1'b1;
          if (timer == TIMER_BITS'(COUNT_WINDOW_CYCLES - 1)) begin
            gate  <= 1'b0;
            phase <= CLOSE;
          end
        end

        CLOSE: begin
          if (!expired)
            timer <= timer + 1'b1;
          if (busy)
            busy_seen <= 1'b1;

          if (busy_seen && !busy && !start) begin
            timer     <= '0;
            busy_seen <= 1'b0;

            if (stale) begin
              stale   <= 1'b0;
              pending <= 1'b0;
              gate    <= pending;
              if (pending)
                phase <= OPEN;
              else
                phase <= IDLE;

            end else begin
              last_count <= count;
              best_band  <= chosen_band;
              best_error <= chosen_error;

              if (!extra && bit_index != 2'd0) begin
                result    <= next_result;
                bit_index <= bit_index - 1'b1;
                band      <= next_result | (4'd1 << (bit_index - 1'b1));
                gate      <= 1'b1;
                phase     <= OPEN;
              end else if (!extra && next_result == 4'd0) begin
                // The search never visits band 0, so measure it last
                extra <= 1'b1;
                band  <= 4'd0;
                gate  <= 1'b1;
                phase <= OPEN;
              end else begin
                band  <= chosen_band;
                miss  <= chosen_error > COUNT_BITS'(COUNT_TOLERANCE);
                done  <= 1'b1;
                phase <= IDLE;
              end
            end

          end else if (expired && !start) begin
            // A stale window after a manual start ends quietly
            if (!stale || pending) begin
              band  <= best_band;
              stuck <= 1'b1;
              done  <= 1'b1;
            end
            stale   <= 1'b0;
            pending <= 1'b0;
            phase   <= IDLE;
          end
        end

        default: ;

      endcase
    end
  end

endmodule
