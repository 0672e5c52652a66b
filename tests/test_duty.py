# ============================================================================
# test_duty.py  known answers for the duty trim measurements
# ============================================================================

import numpy as np
import pytest

from measure.duty import cycle_mean, logic_level
from measure.waveform import WaveformError

VDD = 1.8


def trapezoid_clock(time, period, high, edge):
    corners = np.array([0.0, edge, high, high + edge, period])
    levels = np.array([0.0, VDD, VDD, 0.0, 0.0])
    return np.interp(np.mod(time, period), corners, levels)


def uneven_time(stop, smallest, largest, seed=11):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# ----------------------------------------------------------------------------
# cycle_mean
# ----------------------------------------------------------------------------

def test_mean_of_a_clock_and_its_inverse():
    time = uneven_time(10.3e-9, 1e-12, 6e-12)
    clock = trapezoid_clock(time + 0.1e-9, period=312.5e-12, high=125e-12, edge=30e-12)

    assert cycle_mean(time, clock, VDD / 2) == pytest.approx(0.4 * VDD, abs=1e-4)
    assert cycle_mean(time, VDD - clock, VDD / 2) == pytest.approx(0.6 * VDD, abs=1e-4)


def test_mean_ignores_the_part_cycles_at_the_ends():
    # A long high start before the first rise would add about 0.3 V if it were counted.
    time = np.linspace(0.0, 10e-9, 20001)
    clock = trapezoid_clock(time, period=1e-9, high=0.5e-9, edge=50e-12)
    clock[time < 2.2e-9] = VDD

    assert cycle_mean(time, clock, VDD / 2) == pytest.approx(0.5 * VDD, abs=1e-4)


def test_mean_rejects_bad_input():
    time = np.linspace(0.0, 5e-9, 501)
    clock = trapezoid_clock(time, period=1e-9, high=0.4e-9, edge=50e-12)
    with pytest.raises(WaveformError, match="0 rising crossings"):
        cycle_mean(time, clock, 2.0)
    with pytest.raises(WaveformError, match="samples for"):
        cycle_mean(time, clock[1:], 0.9)
    with pytest.raises(WaveformError, match="nan"):
        cycle_mean(time, np.where(time > 2e-9, np.nan, clock), 0.9)


# ----------------------------------------------------------------------------
# logic_level
# ----------------------------------------------------------------------------

def test_level_on_either_side_of_an_edge():
    time = np.array([0.0, 1.0e-9, 1.05e-9, 3e-9])
    value = np.array([0.0, 0.0, VDD, VDD])

    assert logic_level(time, value, VDD, 0.9e-9) is False
    assert logic_level(time, value, VDD, 1.2e-9) is True
    assert logic_level(time, VDD - value, VDD, 1.2e-9) is False


def test_level_rejects_an_undecided_node():
    time = np.array([0.0, 2e-9])
    with pytest.raises(WaveformError, match="undecided"):
        logic_level(time, np.array([0.9, 0.9]), VDD, 1e-9)
    with pytest.raises(WaveformError, match="undecided"):
        logic_level(time, np.array([0.5, 0.5]), VDD, 1e-9)


def test_level_rejects_bad_input():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, VDD, VDD])
    with pytest.raises(WaveformError, match="outside"):
        logic_level(time, value, VDD, 3e-9)
    with pytest.raises(WaveformError, match="positive"):
        logic_level(time, value, 0.0, 1e-9)
    with pytest.raises(WaveformError, match="samples for"):
        logic_level(time, value[:2], VDD, 1e-9)
