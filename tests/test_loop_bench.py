# ============================================================================
# test_loop_bench.py  known answers of the loop bench's two-run helpers
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_bench  # noqa: E402

F0 = loop_bench.F_TARGET
SETTINGS = {"vco_f0": F0, "vco_v0": 0.9, "vco_fa": F0 + 0.2e6, "vco_fb": 100e6, "vco_fc": -10e6}


def lead_crossings(lead_ps, rate, stop):
    """Rising zero crossings of the behavioural VCO's phase f0 (t + lead), lead growing at rate."""
    times = np.arange(0, stop, 1 / F0)
    lead = lead_ps * 1e-12 + rate * times
    return times - lead


# ----------------------------------------------------------------------------
# Behavioural oscillator
# ----------------------------------------------------------------------------

def test_frequency_follows_the_quadratic():
    assert loop_bench.behavioural_frequency(SETTINGS, 0.9) == pytest.approx(F0 + 0.2e6)
    assert loop_bench.behavioural_frequency(SETTINGS, 1.0) == pytest.approx(F0 + 0.2e6 + 10e6 - 0.1e6)


def test_frequency_is_held_outside_the_clamp():
    assert loop_bench.behavioural_frequency(SETTINGS, 3.0) == loop_bench.behavioural_frequency(SETTINGS, 1.6)


def test_start_puts_a_crossing_at_the_wanted_error():
    hold, error = 40.76e-9, -45e-12
    lead, _ = loop_bench.behavioural_start(SETTINGS, 0.9, hold, 40.75e-9, 190e-12, error)
    rate = loop_bench.behavioural_frequency(SETTINGS, 0.9) / F0 - 1
    crossings = lead_crossings(lead, rate, 50e-9)
    assert np.min(np.abs(crossings - (hold + error))) < 0.01e-12
    assert abs(lead) < 1 / F0 / 2 * 1e12 + abs(rate) * hold * 1e12


def test_divider_starts_from_the_crossing_nearest_refp():
    refp, divider = 40.75e-9, 190e-12
    lead, div_cycles = loop_bench.behavioural_start(SETTINGS, 0.9, 40.76e-9, refp, divider, 0.0)
    rate = loop_bench.behavioural_frequency(SETTINGS, 0.9) / F0 - 1
    crossings = lead_crossings(lead, rate, 50e-9)
    nearest = crossings[np.argmin(np.abs(crossings - refp))]
    index = np.argmin(np.abs(crossings - refp))
    assert abs(nearest - refp) <= 1 / F0 / 2
    assert div_cycles == pytest.approx((index + divider * F0) % 16, abs=1e-6)


# ----------------------------------------------------------------------------
# Tank level and edges
# ----------------------------------------------------------------------------

def test_tank_level_of_a_clean_sine():
    time = np.arange(0, 20e-9, 2e-12)
    angle = 2 * np.pi * F0 * time
    data = {"time": time, "vco_p": 1.03 + 0.7 * np.sin(angle), "vco_n": 1.02 - 0.6 * np.sin(angle)}
    level = loop_bench.tank_level(data, 2e-9, 18e-9, F0)
    assert level["vco_p_common"] == pytest.approx(1.03, abs=1e-4)
    assert level["vco_n_fundamental"] == pytest.approx(0.6, abs=1e-4)
    assert level["swing"] == pytest.approx(1.3, rel=2e-3)


def test_swing_follows_the_slope_not_the_fundamental():
    time = np.arange(0, 20e-9, 1e-12)
    angle = 2 * np.pi * F0 * time
    difference = np.sin(angle) + 0.1 * np.sin(3 * angle)
    inside = np.ones_like(time, dtype=bool)
    assert loop_bench.slope_swing(time, difference, inside, F0) == pytest.approx(1.3, rel=2e-3)


def test_delay_after_the_reference_edge():
    edges = loop_bench.REF_DELAY + loop_bench.REF_EDGE / 2 + 0.76e-9 + loop_bench.T_REF * np.arange(3, 9)
    assert loop_bench.delay_after_reference(edges, loop_bench.REF_DELAY) == pytest.approx(0.76e-9)


def test_periods_between_reference_edges():
    references = 1e-9 + loop_bench.T_REF * np.arange(4)
    vco = np.arange(0, 30e-9, 1 / F0) + 7e-12
    assert list(loop_bench.vco_periods(vco, references)) == [16, 16, 16]


# ----------------------------------------------------------------------------
# Sampler slope
# ----------------------------------------------------------------------------

def test_held_slope_about_the_lock_point():
    lag = np.linspace(-40e-12, 5e-12, 40) * F0
    rows = np.column_stack([lag + 0.01, 2.1 * np.sin(2 * np.pi * lag), np.full_like(lag, 1.3)])
    assert loop_bench.held_slope(rows, 0.01) == pytest.approx(2.1, rel=0.02)


def test_held_slope_needs_a_spread_of_lags():
    rows = np.column_stack([np.full(10, 1e-3), np.zeros(10), np.ones(10)])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.held_slope(rows, 0.0)


# ----------------------------------------------------------------------------
# Helper at the lock point
# ----------------------------------------------------------------------------

def square(time, rises, width):
    """0 to 1.8 V pulses of width rising at rises, with 10 ps linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.clip(np.minimum((time - rise) / 10e-12 + 0.5, (rise + width - time) / 10e-12 + 0.5),
                                          0, 1))
    return 1.8 * value


def test_helper_at_lock_known_answer():
    # Holds every 5 ns; the VCO crosses 4 ps after each hold, REFD rises 180 ps after it and DIV
    # 193 ps after it, so the helper's error is 13 ps and its error at the lock point 9 ps.
    time = np.arange(0, 60e-9, 1e-12)
    holds = 2e-9 + 5e-9 * np.arange(12)
    phase = 2 * np.pi * F0 * (time - 4e-12 - holds[0])
    data = {"time": time, "vdiff": np.sin(phase),
            "strb": square(time, holds - 1e-9, 1e-9),
            "refd": square(time, holds + 180e-12, 1e-9),
            "div": square(time, holds + 193e-12, 1.5e-9)}
    runner = type("Runner", (), {"vdd": 1.8})()
    error, lag = loop_bench.helper_at_lock(runner, data, holds[1] - 1e-9, holds[10] + 1e-9)
    assert error == pytest.approx(13e-12, abs=0.2e-12)
    assert lag == pytest.approx(4e-12, abs=0.2e-12)


def test_helper_at_lock_needs_refd_edges():
    time = np.arange(0, 40e-9, 1e-12)
    holds = 2e-9 + 5e-9 * np.arange(7)
    data = {"time": time, "vdiff": np.sin(2 * np.pi * F0 * time),
            "strb": square(time, holds - 1e-9, 1e-9),
            "refd": np.zeros_like(time),
            "div": square(time, holds + 193e-12, 1.5e-9)}
    runner = type("Runner", (), {"vdd": 1.8})()
    with pytest.raises(loop_bench.BenchError, match="no REFD"):
        loop_bench.helper_at_lock(runner, data, 0.0, 40e-9)
