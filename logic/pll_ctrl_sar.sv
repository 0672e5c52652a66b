// ============================================================================
// pll_ctrl_sar.sv  chopped duty-cycle trim SAR
// ============================================================================

module pll_ctrl_sar
  import pll_ctrl_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       clear,
  input  logic       duty_high,
  output logic [5:0] trim,
  output logic       chop,
  output logic       done,
  output logic       fail
);

  localparam int TIMER_BITS = $clog2(SAR_BIT_CYCLES);

  localparam logic [5:0] TRIM_NOMINAL = 6'd32;

  logic                  running;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0]            bit_index;
  logic [5:0]            result;
  logic [5:0]            code_low;
  logic [5:0]            trim_final;

  // --------------------------------------------------------------------------
  // Decision on the current trial
  // --------------------------------------------------------------------------

  logic       settled;
  logic [5:0] kept;
  logic [6:0] mean;

  always_comb begin
    settled = timer == TIMER_BITS'(SAR_BIT_CYCLES - 1);

    // Duty at or below half keeps the trial bit
    kept = duty_high ? result : trim;

    mean = (7'(code_low) + 7'(kept) + 7'd1) >> 1;
  end

  // --------------------------------------------------------------------------
  // Bit sequence, CHOP low then high
  // --------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running    <= 1'b0;
      timer      <= '0;
      bit_index  <= 3'd5;
      result     <= 6'd0;
      code_low   <= 6'd0;
      trim_final <= TRIM_NOMINAL;
      trim       <= TRIM_NOMINAL;
      chop       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        running    <= 1'b0;
        chop       <= 1'b0;
        fail       <= 1'b0;
        trim_final <= TRIM_NOMINAL;
        trim       <= TRIM_NOMINAL;
      end else if (abort) begin
        running <= 1'b0;
        chop    <= 1'b0;
        trim    <= trim_final;
      end else if (start) begin
        running   <= 1'b1;
        timer     <= '0;
        bit_index <= 3'd5;
        result    <= 6'd0;
        chop      <= 1'b0;
        fail      <= 1'b0;
        trim      <= 6'b100000;
      end else if (running) begin
        timer <= timer + 1'b1;

        if (settled) begin
          timer <= '0;

          if (bit_index != 3'd0) begin
            result    <= kept;
            bit_index <= bit_index - 1'b1;
            trim      <= kept | (6'd1 << (bit_index - 1'b1));
          end else if (!chop) begin
            code_low  <= kept;
            result    <= 6'd0;
            bit_index <= 3'd5;
            chop      <= 1'b1;
            trim      <= 6'b100000;
          end else begin
            trim_final <= mean[5:0];
            trim       <= mean[5:0];
            fail       <= mean[5:0] == 6'd0 || mean[5:0] == 6'd63;
            chop       <= 1'b0;
            running    <= 1'b0;
            done       <= 1'b1;
          end
        end
      end
    end
  end

endmodule
