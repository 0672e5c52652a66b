#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  cocotb and reset benches of pll_ctrl on Icarus
# ============================================================================

import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [
    "logic/pll_ctrl_pkg.sv",
    "logic/pll_ctrl_sync.sv",
    "logic/pll_ctrl_refmon.sv",
    "logic/pll_ctrl_count.sv",
    "logic/pll_ctrl_search.sv",
    "logic/pll_ctrl_lock.sv",
    "logic/pll_ctrl_sar.sv",
    "logic/pll_ctrl_regs.sv",
    "logic/pll_ctrl_seq.sv",
    "logic/pll_ctrl.sv",
]

RESET_BENCH = "logic/tb/tb_reset.sv"
RESET_CASE = "reset_no_unknown"

COCOTB_CASES = [
    "nominal_start",
    "count_at_three_frequencies",
    "search_target_in_lower_half",
    "search_target_in_upper_half",
    "reference_outside_bands",
    "handover_lock_cycles",
    "handover_across_dead_zone",
    "slip_loss_and_relock",
    "slip_inside_one_window",
    "ready_latency_across_window",
    "acquire_timer_after_long_lock",
    "count_clock_stopped",
    "duty_sar_recorded",
    "duty_trim_at_range_end",
    "register_access",
    "restart_during_search",
    "reset_mid_sequence",
    "helper_never_quiet",
    "parked_helper_locks",
    "count_clock_resumed_after_restart",
    "lock_at_exact_ratio",
    "search_at_count_clock_ends",
    "reference_stopped_in_lock",
    "reference_returns",
    "reference_gap_in_count_window",
    "reference_lost_count_clock_dead",
]


# ----------------------------------------------------------------------------
# Result readers
# ----------------------------------------------------------------------------

def read_cocotb_results(path, expected):
    """Returns (name, passed) for every expected case in a cocotb results file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuntimeError(f"cannot read cocotb results {path}: {error}") from error

    found = {}
    for case in tree.getroot().iter("testcase"):
        name = case.get("name")
        if not name:
            raise RuntimeError(f"{path}: test case without a name")
        if name in found:
            raise RuntimeError(f"{path}: case {name} reported twice")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        found[name] = not failed and not skipped

    missing = [name for name in expected if name not in found]
    if missing:
        raise RuntimeError(f"{path}: cases not run: {', '.join(missing)}")
    unknown = [name for name in found if name not in expected]
    if unknown:
        raise RuntimeError(f"{path}: cases not in the bench's list: {', '.join(unknown)}")
    return [(name, found[name]) for name in expected]


def read_reset_log(text):
    """Returns True for a pass of the reset bench, False for a fail."""
    verdicts = [line.split()[1] for line in text.splitlines()
                if line.startswith("reset_test ") and len(line.split()) >= 2]
    if len(verdicts) != 1 or verdicts[0] not in ("PASS", "FAIL"):
        raise RuntimeError("reset bench printed no single PASS or FAIL verdict")
    return verdicts[0] == "PASS"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not installed")
    return path


def run_reset_bench(build):
    iverilog = need_tool("iverilog")
    vvp = need_tool("vvp")
    image = build / "tb_reset.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", "tb_reset"]
                   + [str(ROOT / source) for source in SOURCES + [RESET_BENCH]],
                   check=True, cwd=build)
    result = subprocess.run([vvp, "-n", str(image)], cwd=build,
                            capture_output=True, text=True, check=False)
    (build / "tb_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}")
    return read_reset_log(result.stdout)


def run_cocotb(build):
    need_tool("iverilog")
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in SOURCES], hdl_toplevel="pll_ctrl",
                 build_dir=build, timescale=("1ps", "1ps"), always=True,
                 build_args=["-g2012"], log_file=build / "build.log")

    results = build / "results.xml"
    if results.exists():
        results.unlink()
    # The runner passes its own sys.path to the simulator's Python
    sys.path[:0] = [str(ROOT / "logic" / "tb"), str(ROOT)]
    runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=build,
                test_dir=ROOT, results_xml=str(results), seed=1, log_file=build / "test.log")
    return read_cocotb_results(results, COCOTB_CASES)


def main():
    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    build.mkdir(parents=True, exist_ok=True)

    try:
        cases = [(RESET_CASE, run_reset_bench(build))]
        cases += run_cocotb(build)
    except (RuntimeError, subprocess.CalledProcessError, ImportError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, passed in cases:
        print(f"{name:32s} {'pass' if passed else 'FAIL'}")
    print(f"failures = {sum(1 for _, passed in cases if not passed)}")
    print(f"cases = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
