// ============================================================================
// pll_ctrl_pkg.sv : sequencer constants for pll_ctrl
// ============================================================================

package pll_ctrl_pkg;

  // ---------------------------------------------------------------- start-up
  localparam int START_WAIT_CYCLES = 2000;

  // ------------------------------------------------------------- band search
  localparam int COUNT_WINDOW_CYCLES = 1024;
  localparam int COUNT_TARGET = 512;
  localparam int COUNT_TOLERANCE = 6;

  // ------------------------------------------------------- lock and handover
  localparam int LOCK_WINDOW_CYCLES = 16;
  localparam int HANDOVER_QUIET_WINDOWS = 2;
  localparam int LOCKED_QUIET_WINDOWS = 4;
  localparam int LOSS_FLAGGED_WINDOWS = 2;

  // ---------------------------------------------------------------- duty SAR
  localparam int SAR_BIT_CYCLES = 64;

  // ---------------------------------------------------------------- bounds
  localparam int WATCHDOG_CYCLES = 4096;
  localparam int ACQUIRE_LIMIT_CYCLES = 2000;

endpackage
