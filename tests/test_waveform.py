# ============================================================================
# test_waveform.py  known answers for wrdata reading and crossings
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import WaveformError, crossings, read_wrdata, within

CASES = Path(__file__).parent / "cases"
NAMES = ["v(clk)", "i(vdd)"]


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    for written in sorted(tmp_path.glob("*.data")):
        assert written.read_text() == (CASES / written.name).read_text(), written.name


def test_read_wrdata_columns():
    columns = read_wrdata(CASES / "clock_supply.data", NAMES)

    assert sorted(columns) == sorted(["time"] + NAMES)
    assert columns["time"][0] == 0.0
    assert columns["time"][-1] == pytest.approx(4e-9, rel=1e-12)
    assert np.all(np.diff(columns["time"]) > 0)

    plateau = (columns["time"] > 0.06e-9) & (columns["time"] < 0.39e-9)
    assert np.all(columns["v(clk)"][plateau] == pytest.approx(1.8))
    assert np.all(columns["i(vdd)"][plateau] == pytest.approx(-2.8e-3))

    low = (columns["time"] > 0.46e-9) & (columns["time"] < 0.99e-9)
    assert np.all(columns["v(clk)"][low] == 0.0)
    assert np.all(columns["i(vdd)"][low] == pytest.approx(-1e-3))


@pytest.mark.parametrize("name, message", [
    ("missing.data",       "no waveform file"),
    ("short_row.data",     "unreadable line"),
    ("skewed_time.data",   "time column of i\\(vdd\\) differs"),
    ("backward_time.data", "not monotonic"),
    ("nan_value.data",     "nan or inf"),
    ("no_rows.data",       "0 rows"),
])
def test_read_wrdata_rejects_bad_files(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name, NAMES)


def test_read_wrdata_rejects_wrong_vector_count():
    with pytest.raises(WaveformError, match="4 columns for 3 vectors"):
        read_wrdata(CASES / "clock_supply.data", NAMES + ["v(out)"])
    with pytest.raises(WaveformError, match="4 columns for 1 vectors"):
        read_wrdata(CASES / "clock_supply.data", NAMES[:1])


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 3.0, 3.0, -1.0])

    assert crossings(time, value, 0.0, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.0, "fall") == pytest.approx([2.75])
    assert crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 1.0, "fall") == pytest.approx([2.5])
    assert crossings(time, value, 0.0, "both") == pytest.approx([0.25, 2.75])


def test_crossings_of_a_sine():
    time = np.linspace(0.0, 3e-9, 3001)
    value = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * time)

    assert crossings(time, value, 0.9, "rise") == pytest.approx([1e-9, 2e-9], abs=1e-15)
    assert crossings(time, value, 0.9, "fall") == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-15)
    assert crossings(time, value, 2.0, "both").size == 0


@pytest.mark.parametrize("time, value, direction, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0],           "rise", "equal time and value"),
    ([0.0],           [1.0],                "rise", "two points or more"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0],   "rise", "finite"),
    ([0.0, np.inf],   [0.0, 1.0],           "rise", "finite"),
    ([0.0, 1.0],      [-1.0, 1.0],          "up",   "rise, fall or both"),
])
def test_crossings_reject_bad_input(time, value, direction, message):
    with pytest.raises(WaveformError, match=message):
        crossings(time, value, 0.0, direction)


# ----------------------------------------------------------------------------
# within
# ----------------------------------------------------------------------------

def test_within_keeps_both_ends():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]

    assert list(within(times, 2.0, 4.0)) == [2.0, 3.0, 4.0]
    assert list(within(times, 4.5, 9.0)) == [5.0]
    assert within(times, 6.0, 9.0).size == 0
