// sequencer constants, as the RTL package writes them
package pll_ctrl_pkg;
  localparam int START_WAIT_CYCLES = 2000;
  localparam int COUNT_WINDOW_CYCLES = 1024;
  localparam int COUNT_TARGET = 512;
  localparam int COUNT_TOLERANCE = 6;
  localparam int LOCK_WINDOW_CYCLES = 16
  localparam int HANDOVER_QUIET_WINDOWS = 2;
  localparam int LOCKED_QUIET_WINDOWS = 4;
  localparam int LOSS_FLAGGED_WINDOWS = 2;
  localparam int SAR_BIT_CYCLES = 64;
  localparam int WATCHDOG_CYCLES = 4096;
  localparam int ACQUIRE_LIMIT_CYCLES = 2000;
  localparam int ACQUIRE_RETRIES = 1;
endpackage
