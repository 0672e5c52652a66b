# ============================================================================
# test_outbuf_bench.py  known answers of the outbuf bench's VCO reading
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import outbuf_bench as bench  # noqa: E402

F_VCO = 3.2e9


def uneven_time(stop, smallest, largest, seed=5):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def tank(time, frequency=F_VCO, swing=(0.7, 0.58), mean=(1.04, 1.03), second=0.0, growth=None):
    phase = 2 * np.pi * frequency * time
    envelope = np.ones_like(time) if growth is None else 1 - np.exp(-time / growth)
    vco_p = mean[0] + envelope * (swing[0] * np.sin(phase) + second * np.cos(2 * phase))
    vco_n = mean[1] - envelope * swing[1] * np.sin(phase)
    return vco_p, vco_n


# ----------------------------------------------------------------------------
# Tank reading
# ----------------------------------------------------------------------------

def test_reading_of_a_steady_tank_on_uneven_steps():
    time = uneven_time(9e-9, 3e-12, 6.25e-12)
    vco_p, vco_n = tank(time)
    reading = bench.tank_reading(time, vco_p, vco_n, 5e-9, 9e-9)
    assert reading["frequency"] == pytest.approx(F_VCO, rel=1e-5)
    assert reading["swing_p"] == pytest.approx(0.7, rel=1e-4)
    assert reading["swing_n"] == pytest.approx(0.58, rel=1e-4)
    assert reading["swing_diff"] == pytest.approx(1.28, rel=1e-4)
    assert reading["mean_p"] == pytest.approx(1.04, abs=1e-5)
    assert reading["mean_n"] == pytest.approx(1.03, abs=1e-5)


def test_swing_is_half_of_peak_to_peak_with_a_second_harmonic():
    time = np.linspace(0, 9e-9, 9001)
    vco_p, vco_n = tank(time, second=0.03)
    reading = bench.tank_reading(time, vco_p, vco_n, 5e-9, 9e-9)
    grid = np.linspace(0, 1 / F_VCO, 100001)
    wave = 0.7 * np.sin(2 * np.pi * F_VCO * grid) + 0.03 * np.cos(4 * np.pi * F_VCO * grid)
    assert reading["swing_p"] == pytest.approx((wave.max() - wave.min()) / 2, rel=2e-4)
    assert reading["mean_p"] == pytest.approx(1.04, abs=1e-5)


def test_still_or_slow_tank_fails_as_not_oscillating():
    time = np.linspace(0, 9e-9, 2000)
    with pytest.raises(bench.BenchError, match="does not oscillate"):
        bench.tank_reading(time, np.full_like(time, 1.0), np.full_like(time, 1.0), 5e-9, 9e-9)
    vco_p, vco_n = tank(time, frequency=0.5e9)
    with pytest.raises(bench.BenchError, match="does not oscillate"):
        bench.tank_reading(time, vco_p, vco_n, 5e-9, 9e-9)


def test_settling_reports_a_growing_swing():
    time = np.linspace(0, 9e-9, 9001)
    steady, change = bench.settling(time, *tank(time), 5e-9, 9e-9)
    assert change["swing"] < 1e-4 and change["mean"] < 1e-5
    growing, change = bench.settling(time, *tank(time, growth=2e-9), 5e-9, 9e-9)
    assert change["swing"] > bench.SETTLED_SWING
    assert growing["swing_p"] < steady["swing_p"]


# ----------------------------------------------------------------------------
# Operating point table
# ----------------------------------------------------------------------------

def test_operating_point_reads_the_last_table_and_skips_branches():
    text = ("Initial Transient Solution\n--------------------------\n\nNode   Voltage\n----   -------\n"
            "xbuf.tap  0.5\n\nInitial Transient Solution\n--------------------------\n\n"
            "Node                                   Voltage\n----                                   -------\n"
            "xbuf.tap                              0.859663\nclk_out   0.8855\nvdd#branch   -0.00123\n\n"
            "No. of Data Rows : 2912\n")
    assert bench.operating_point(text) == {"xbuf.tap": 0.859663, "clk_out": 0.8855}


def test_missing_operating_point_table_fails():
    with pytest.raises(bench.BenchError):
        bench.operating_point("No. of Data Rows : 2912\n")


# ----------------------------------------------------------------------------
# Band and lock point search
# ----------------------------------------------------------------------------

class FakeVco:
    """Bands 1.05 % apart in frequency, 90 MHz/V, settled after one run at each point."""

    def __init__(self, middle=(3.20e9, 6)):
        self.middle = middle
        self.runs = []

    def frequency(self, band, vctrl):
        centre, code = self.middle
        return centre * (1 - 0.0105) ** (band - code) + 90e6 * (vctrl - bench.VMID)

    def tran(self, name, params, stop, vectors):
        band = sum(params[f"band{bit}"] << bit for bit in range(4))
        self.runs.append((band, params["vctrl"]))
        time = np.linspace(0, stop, int(stop / 3e-12))
        vco_p, vco_n = tank(time, frequency=self.frequency(band, params["vctrl"]))
        return {"time": time, "v(vco_p)": vco_p, "v(vco_n)": vco_n}


@pytest.mark.parametrize("corner, middle, band", [
    ("tt", (3.202e9, 6), 6),
    ("tt", (3.150e9, 6), 5),
    ("slow", (3.20e9, 9), 9),
    ("slow_cold", (3.20e9, 3), 3),
])
def test_search_finds_the_nearest_band_and_its_lock_point(corner, middle, band):
    vco = FakeVco(middle)
    oscillator = bench.Oscillator(vco)
    found, vctrl, reading, _ = oscillator.lock_point(corner)
    assert found == band
    assert abs(reading["frequency"] - F_VCO) <= bench.LOCK_BAND
    assert all(abs(vco.frequency(code, bench.VMID) - F_VCO) >= abs(vco.frequency(band, bench.VMID) - F_VCO)
               for code in range(16))
    assert len(vco.runs) <= 6


def test_search_fails_where_no_band_reaches_the_target():
    vco = FakeVco((2.6e9, 6))
    with pytest.raises(bench.BenchError):
        bench.Oscillator(vco).lock_point("tt")
