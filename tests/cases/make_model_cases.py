#!/usr/bin/env python3
# ============================================================================
# make_model_cases.py  inputs of the loop model's tests
# ============================================================================

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model.compare import lock_vctrl, model_trajectory  # noqa: E402
from model.params import nominal  # noqa: E402

PACKAGE = """// sequencer constants, as the RTL package writes them
package pll_ctrl_pkg;
  localparam int START_WAIT_CYCLES = 2000;
  localparam int COUNT_WINDOW_CYCLES = 1024;
  localparam int COUNT_TARGET = 512;
  localparam int COUNT_TOLERANCE = 6;
  localparam int LOCK_WINDOW_CYCLES = 16;
  localparam int HANDOVER_QUIET_WINDOWS = 2;
  localparam int LOCKED_QUIET_WINDOWS = 4;
  localparam int LOSS_FLAGGED_WINDOWS = 2;
  localparam int SAR_BIT_CYCLES = 64;
  localparam int WATCHDOG_CYCLES = 4096;
  localparam int ACQUIRE_LIMIT_CYCLES = 2000;
  localparam int ACQUIRE_RETRIES = 1;
endpackage
"""

BAND = 8
START_S = -80e-12
DELAY_S = 1.1e-9
CYCLES = 300
BUMP_CYCLE = 12
BUMP_S = 10e-12


def write_cycles(name, offsets, vctrl, header):
    edges = 12e-9 + np.arange(offsets.size) / 200e6
    np.savetxt(HERE / name, np.column_stack([edges, offsets, vctrl]), header=header)


def main():
    (HERE / "model_pkg.sv").write_text(PACKAGE)
    (HERE / "model_pkg_garbled.sv").write_text(
        PACKAGE.replace("LOCK_WINDOW_CYCLES = 16;", "LOCK_WINDOW_CYCLES = 16"))
    (HERE / "model_pkg_missing.sv").write_text(
        PACKAGE.replace("  localparam int LOCKED_QUIET_WINDOWS = 4;\n", ""))

    # The nominal model's own response, moved by a fixed delay as the loop bench's offsets are
    params = nominal()
    vctrl = lock_vctrl(params, BAND)
    errors = model_trajectory(params, BAND, START_S, CYCLES, vctrl)
    volts = np.full(CYCLES, vctrl)
    header = "reference edge (s), offset to VCO zero crossing (s), VCTRL (V); nominal model, band 8"
    write_cycles("model_cycles.txt", errors + DELAY_S, volts, header)
    bumped = errors.copy()
    bumped[BUMP_CYCLE] += BUMP_S
    write_cycles("model_cycles_bump.txt", bumped + DELAY_S, volts, header + ", 10 ps added at cycle 12")
    rows = (HERE / "model_cycles.txt").read_text().splitlines()
    rows[30] = " ".join(rows[30].split()[:2])
    (HERE / "model_cycles_garbled.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    main()
