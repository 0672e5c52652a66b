# ============================================================================
# test_offset_bench.py  known answers of the offset bench's VCO readings
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset_bench as bench  # noqa: E402

FREQUENCY = {"mid": 3.19e9, "low": 3.15e9, "high": 3.24e9}


# ----------------------------------------------------------------------------
# Tank readings
# ----------------------------------------------------------------------------

def staircase(amp_p=0.7, amp_n=0.59, cm_p=1.03, cm_n=1.02, growth=0.0):
    """Tank nodes stepping through the VCTRL points, as the VCO run writes them."""
    ends = bench.step_ends()
    time = np.arange(0.0, ends[-1] + 1e-12, 2e-12)
    frequency = np.select([time < ends[0], time < ends[1]], [FREQUENCY["mid"], FREQUENCY["low"]], FREQUENCY["high"])
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(frequency[1:] * np.diff(time))))
    envelope = 1 + growth * time / ends[-1]
    return {"time": time,
            "vco_p": cm_p + amp_p * envelope * np.sin(phase),
            "vco_n": cm_n - amp_n * envelope * np.sin(phase)}, ends


def test_tank_points_read_means_amplitudes_and_frequency():
    data, ends = staircase()
    found = bench.tank_points(data, ends, "case")
    for key, point in found.items():
        assert point["freq"] == pytest.approx(FREQUENCY[key], rel=1e-4)
        assert point["amp_p"] == pytest.approx(0.7, rel=2e-3)
        assert point["amp_n"] == pytest.approx(0.59, rel=2e-3)
        assert point["cm_p"] == pytest.approx(1.03, abs=2e-3)
        assert point["cm_n"] == pytest.approx(1.02, abs=2e-3)


def test_tank_points_refuse_a_growing_swing():
    data, ends = staircase(growth=1.0)
    with pytest.raises(bench.BenchError, match="moves"):
        bench.tank_points(data, ends, "case")


def test_tank_points_refuse_a_still_tank():
    data, ends = staircase(amp_p=0.0, amp_n=0.0)
    data["vco_p"] = data["vco_p"] + 1e-3
    with pytest.raises(bench.BenchError, match="does not oscillate"):
        bench.tank_points(data, ends, "case")


# ----------------------------------------------------------------------------
# Band choice and start
# ----------------------------------------------------------------------------

SETTLED = (1.03, 1.02)


def bands(top, ratio=0.0103, share=0.12, offset=0.0):
    """A VCO whose readings follow a start away from its settled means by share of the distance."""
    runs = []

    def run(band, means):
        runs.append((band, means))
        cm_p, cm_n = (settled + share * (start - settled) + offset for settled, start in zip(SETTLED, means))
        return {"mid": {"freq": top * math.exp(-ratio * band), "cm_p": cm_p, "cm_n": cm_n}}
    return run, runs


@pytest.mark.parametrize("first", [0, 6, 15])
def test_lock_band_finds_the_band_nearest_the_target(first):
    run, runs = bands(3.42e9)
    band, _ = bench.lock_band(first, SETTLED, run)
    nearest = min(range(16), key=lambda code: abs(3.42e9 * math.exp(-0.0103 * code) - bench.F_TARGET))
    assert band == nearest
    assert len(runs) <= bench.VCO_RUNS


def test_lock_band_stops_at_the_first_band_when_it_is_nearest():
    run, runs = bands(3.2e9 * math.exp(0.0103 * 6))
    assert bench.lock_band(6, SETTLED, run)[0] == 6
    assert [band for band, _ in runs] == [6]


def test_lock_band_starts_again_from_the_means_it_read():
    run, runs = bands(3.2e9 * math.exp(0.0103 * 6))
    _, found = bench.lock_band(6, (0.9, 0.9), run)
    assert [band for band, _ in runs] == [6, 6]
    assert found["mid"]["cm_p"] == pytest.approx(SETTLED[0], abs=2e-3)


def test_lock_band_fails_when_the_start_never_settles():
    run, _ = bands(3.2e9 * math.exp(0.0103 * 6), share=1.0, offset=0.05)
    with pytest.raises(bench.BenchError, match="tank means"):
        bench.lock_band(6, SETTLED, run)


def test_lock_band_fails_out_of_range():
    run, _ = bands(3.0e9)
    with pytest.raises(bench.BenchError, match="band step"):
        bench.lock_band(6, SETTLED, run)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_printed_and_single():
    text = "phase_error_ps = -1.25\nt_hold = 1\nphase_error_ps = 0.5\nhold_delay_ps = 755.1\n"
    assert bench.printed(text, "phase_error_ps") == [-1.25, 0.5]
    assert bench.single(text, "hold_delay_ps", "detector") == 755.1
    with pytest.raises(bench.BenchError, match="2 values"):
        bench.single(text, "phase_error_ps", "detector")
    with pytest.raises(bench.BenchError, match="0 values"):
        bench.single(text, "turnoff_ps", "detector")
