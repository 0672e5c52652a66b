#!/usr/bin/env python3
# ============================================================================
# make_plots.py  datasheet plots from sign-off run folders
# ============================================================================

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", Path(log).read_text()):
        found[name.lower()] = float(value)
    return found


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

SUPPLY = {"tt": 1.80, "slow": 1.71, "fast": 1.89}
POINTS = (("0mv", 0.0), ("400mv", 0.4), ("650mv", 0.65), ("900mv", 0.9), ("1150mv", 1.15),
          ("1400mv", 1.4), ("vdd", None))


def tuning(logs, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, log in logs.items():
        values = figures(log)
        vctrl = [SUPPLY[corner] if level is None else level for _, level in POINTS]
        for band in range(16):
            frequency = [values[f"f_b{band}_{name}_ghz"] for name, _ in POINTS]
            axes.plot(vctrl, frequency, color={"tt": "C0", "slow": "C3", "fast": "C2"}[corner],
                      linewidth=1, marker=".", markersize=3, label=corner if band == 0 else None)
    axes.axvspan(0.4, 1.4, color="0.93", zorder=0, label="VCTRL window")
    axes.axhspan(3.12, 3.28, color="0.75", alpha=0.5, zorder=0, label="3.12 to 3.28 GHz")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("VCO bands over VCTRL from 0 to VDD (schematic, vco_bands bench)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


# ----------------------------------------------------------------------------
# Lock transient
# ----------------------------------------------------------------------------

def lock(cycles, out):
    table = np.loadtxt(cycles)
    time, offset, vctrl = table[:, 0] * 1e9, table[:, 1] * 1e12, table[:, 2]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    upper.plot(time, offset - np.mean(offset[-10:]), marker=".", linewidth=1)
    upper.set_ylabel("phase error (ps)")
    upper.set_title("Transistor loop at tt from a preset phase error (schematic, loop bench)", fontsize=9)
    lower.plot(time, vctrl, linewidth=1)
    lower.set_ylabel("VCTRL (V)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    build = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/todsspll/spec")
    bands = {corner: build / "vco_bands" / corner / "run.log" for corner in ("tt", "slow", "fast")}
    tuning({corner: log for corner, log in bands.items() if log.is_file()}, HERE / "tuning_curves.png")
    lock(build / "loop" / "tt" / "loop_cycles.txt", HERE / "lock_transient.png")
