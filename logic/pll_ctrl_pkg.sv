// ============================================================================
// pll_ctrl_pkg.sv  sequencer constants of pll_ctrl
// ============================================================================

// The loop model reads these lines with a regular expression, so each stays
// one "localparam int NAME = VALUE;" with single spaces.

package pll_ctrl_pkg;

  // Start-up
  localparam int START_WAIT_CYCLES = 2000;

  // Band search
  localparam int COUNT_WINDOW_CYCLES = 1024;
  localparam int COUNT_TARGET = 512;
  localparam int COUNT_TOLERANCE = 6;
  localparam int COUNT_BITS = 12;

  // Lock detection
  localparam int LOCK_WINDOW_CYCLES = 16;
  localparam int HANDOVER_QUIET_WINDOWS = 2;
  localparam int LOCKED_QUIET_WINDOWS = 4;
  localparam int LOSS_FLAGGED_WINDOWS = 4;

  // Duty SAR
  localparam int SAR_BIT_CYCLES = 64;

  // Bounds
  localparam int WATCHDOG_CYCLES = 4096;
  localparam int ACQUIRE_LIMIT_CYCLES = 2000;
  localparam int ACQUIRE_RETRIES = 1;

  // Reference monitor
  localparam int REF_STOP_SAMPLES = 3;
  localparam int REF_HOLD_LIMIT_CYCLES = 64;

endpackage
