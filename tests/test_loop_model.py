# ============================================================================
# test_loop_model.py  known answers of the model comparison for the loop bench
# ============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_model  # noqa: E402
import model_bench  # noqa: E402
from model import compare  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import nominal  # noqa: E402

BAND = 8
STEP = -45e-12
DELAY = 23e-12
CYCLES = 200


@pytest.fixture(scope="module")
def params():
    return nominal()


def write_trajectory(path, params, cycles=CYCLES, bump=None, start_offset_hz=0.0):
    """The loop bench's three columns from the model itself, offsets moved by a fixed delay."""
    vlock = compare.lock_vctrl(params, BAND)
    loop = Loop(params, BAND, vctrl=compare.lock_vctrl(params, BAND, start_offset_hz), phase_s=STEP)
    rows = []
    for index in range(cycles):
        cycle = loop.step(BAND, True, True, False)
        rows.append((20e-9 + index / params.f_ref, cycle.phase_error_s + DELAY, cycle.vctrl_v))
    table = np.array(rows)
    if bump:
        index, seconds = bump
        table[index, 1] += seconds
    np.savetxt(path, table, header="reference edge (s), offset (s), VCTRL (V)")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_model_agrees_with_its_own_step(tmp_path, params):
    path = write_trajectory(tmp_path / "trajectory.txt", params)
    figures = loop_model.model_error(path, BAND, params=params)
    assert figures["model_error_pct"] < 0.1
    assert figures["model_step_ps"] == pytest.approx(STEP * 1e12, abs=0.05)
    assert figures["model_cycles"] == CYCLES


def test_bump_of_nine_picoseconds_is_a_fifth_of_the_step(tmp_path, params):
    path = write_trajectory(tmp_path / "trajectory.txt", params, bump=(6, 9e-12))
    figures = loop_model.model_error(path, BAND, params=params)
    assert figures["model_error_pct"] == pytest.approx(20.0, abs=0.2)
    assert figures["model_worst_cycle"] == 6


def test_weaker_pump_in_the_loop_shows(tmp_path, params):
    weaker = replace(params, pump_charge_per_volt=params.pump_charge_per_volt / 3)
    path = write_trajectory(tmp_path / "trajectory.txt", weaker)
    assert loop_model.model_error(path, BAND, params=params)["model_error_pct"] > 20


def test_start_off_the_target_is_taken_when_given(tmp_path, params):
    path = write_trajectory(tmp_path / "trajectory.txt", params, start_offset_hz=0.6e6)
    assert loop_model.model_error(path, BAND, params=params, start_offset_hz=0.6e6)["model_error_pct"] < 0.5
    assert loop_model.model_error(path, BAND, params=params)["model_error_pct"] > 20


def test_gains_come_from_the_model_bench_when_not_given(tmp_path, params, monkeypatch):
    calls = []

    def measured(runner):
        calls.append(runner)
        return params, BAND, 0.9, {}

    monkeypatch.setattr(model_bench, "Runner", lambda band: f"runner in band {band}")
    monkeypatch.setattr(model_bench, "measured_params", measured)
    path = write_trajectory(tmp_path / "trajectory.txt", params)
    assert loop_model.model_error(path, BAND)["model_error_pct"] < 0.1
    assert calls == [f"runner in band {BAND}"]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_trajectory_fails(tmp_path, params):
    with pytest.raises(loop_model.LoopModelError):
        loop_model.model_error(tmp_path / "trajectory.txt", BAND, params=params)


def test_short_trajectory_fails(tmp_path, params):
    path = write_trajectory(tmp_path / "trajectory.txt", params, cycles=12)
    with pytest.raises(loop_model.LoopModelError):
        loop_model.model_error(path, BAND, params=params)


def test_failed_measurement_fails(tmp_path, params, monkeypatch):
    def broken(runner):
        raise model_bench.BenchError("ngspice failed")

    monkeypatch.setattr(model_bench, "Runner", lambda band: None)
    monkeypatch.setattr(model_bench, "measured_params", broken)
    path = write_trajectory(tmp_path / "trajectory.txt", params)
    with pytest.raises(loop_model.LoopModelError, match="ngspice failed"):
        loop_model.model_error(path, BAND)


# ----------------------------------------------------------------------------
# Phase step in lock
# ----------------------------------------------------------------------------

LOCK_STEP = -15e-12
LOCK_CYCLES = 11


def write_step(path, params, cycles=LOCK_CYCLES):
    """The loop bench's step file from the model itself: deviations from the lock point."""
    vlock = compare.lock_vctrl(params, BAND)
    loop = Loop(params, BAND, vctrl=vlock, phase_s=LOCK_STEP, previous_phase_s=0.0)
    rows = [(30e-9 + index / params.f_ref, loop.step(BAND, True, True, False).phase_error_s, vlock)
            for index in range(cycles)]
    np.savetxt(path, np.array(rows), header="reference edge (s), deviation (s), VCTRL (V)")
    return path, vlock


def test_model_agrees_with_its_own_step_in_lock(tmp_path, params):
    path, vlock = write_step(tmp_path / "step.txt", params)
    figures = loop_model.lock_model_error(path, BAND, (params, vlock, {}))
    assert figures["model_error_pct"] < 0.1
    assert figures["model_step_ps"] == pytest.approx(LOCK_STEP * 1e12)
    assert figures["model_cycles"] == LOCK_CYCLES


def test_weaker_pump_shows_in_lock(tmp_path, params):
    weaker = replace(params, pump_charge_per_volt=params.pump_charge_per_volt / 3,
                     pump_charge_max=params.pump_charge_max / 3)
    path, vlock = write_step(tmp_path / "step.txt", weaker)
    assert loop_model.lock_model_error(path, BAND, (params, vlock, {}))["model_error_pct"] > 20


def test_step_error_is_a_share_of_the_start():
    measured = np.array([-15e-12, -10e-12, -6e-12, -3e-12, -1e-12])
    model = measured + np.array([0, 0, 1.5e-12, 0, 0])
    assert compare.step_error_pct(model, measured) == pytest.approx(10.0)


def test_short_step_fails(tmp_path, params):
    path, vlock = write_step(tmp_path / "step.txt", params, cycles=3)
    with pytest.raises(loop_model.LoopModelError):
        loop_model.lock_model_error(path, BAND, (params, vlock, {}))


def test_lock_comparison_takes_the_model_bench_set_and_its_lock_point(tmp_path, params, monkeypatch):
    full = replace(params, pull_per_s=-4.3e6, kvco_lag_fraction=0.22, kvco_lag_s=11e-9, pump_memory=0.45)
    path, vlock = write_step(tmp_path / "step.txt", full)
    calls = []

    def measured(runner):
        calls.append(runner)
        return full, BAND, vlock, {"preset_band": BAND, "amplitude_v": 0.6}

    monkeypatch.setattr(model_bench, "Runner", lambda band, lock_only: f"runner in band {band}, {lock_only}")
    monkeypatch.setattr(model_bench, "measured_params", measured)
    figures = loop_model.lock_model_error(path, BAND)
    assert calls == [f"runner in band {BAND}, True"]
    assert figures["model_error_pct"] < 0.1
    assert figures["model_pull_ppm_per_ps"] == pytest.approx(-4.3)
    assert figures["model_pump_memory"] == pytest.approx(0.45)
    assert figures["model_preset_band"] == BAND


def test_lock_comparison_sees_the_missing_lags(tmp_path, params):
    full = replace(params, pull_per_s=-6e6, kvco_lag_fraction=0.3, kvco_lag_s=15e-9, pump_memory=0.5)
    path, vlock = write_step(tmp_path / "step.txt", full)
    assert loop_model.lock_model_error(path, BAND, (params, vlock, {}))["model_error_pct"] > 5


def test_failed_measurement_in_lock_fails(tmp_path, params, monkeypatch):
    def broken(runner):
        raise model_bench.BenchError("ngspice failed")

    monkeypatch.setattr(model_bench, "Runner", lambda band, lock_only: None)
    monkeypatch.setattr(model_bench, "measured_params", broken)
    path, _ = write_step(tmp_path / "step.txt", params)
    with pytest.raises(loop_model.LoopModelError, match="ngspice failed"):
        loop_model.lock_model_error(path, BAND)


def test_lock_comparison_refuses_a_step_that_fires_a_helper_it_does_not_hold(tmp_path, params):
    idle = replace(params, icp_up=0.0, icp_down=0.0, dead_zone_s=2e-12, min_pulse_up_s=0.0, min_pulse_down_s=0.0)
    path, vlock = write_step(tmp_path / "step.txt", params)
    with pytest.raises(loop_model.LoopModelError, match="helper fires"):
        loop_model.lock_model_error(path, BAND, (idle, vlock, {}))
    quiet = replace(idle, dead_zone_s=150e-12)
    assert loop_model.lock_model_error(path, BAND, (quiet, vlock, {}))["model_error_pct"] < 0.1


def test_lock_set_leaves_the_helper_out(monkeypatch, params):
    narrow = replace(params, dead_zone_s=10e-12, min_pulse_up_s=5e-12, min_pulse_down_s=5e-12)
    monkeypatch.setattr(model_bench, "Runner", lambda band, lock_only: None)
    monkeypatch.setattr(model_bench, "measured_params", lambda runner: (narrow, BAND, 0.9, {}))
    found, _, _ = loop_model.lock_set(BAND)
    assert found.min_pulse_up_s == math.inf and found.min_pulse_down_s == math.inf
    assert found.dead_zone_s == narrow.dead_zone_s
