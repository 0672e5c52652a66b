# ============================================================================
# compare.py  model against a transistor phase-step trajectory
# ============================================================================

import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model.loop import Loop

FINAL_CYCLES = 10


class TrajectoryError(ValueError):
    pass


def read_cycles(path, least=2 * FINAL_CYCLES):
    """Reference edges (s), sampler offsets (s) and VCTRL (V), one row a reference period, least rows or more."""
    path = Path(path)
    if not path.is_file():
        raise TrajectoryError(f"no trajectory file {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TrajectoryError(f"{path}: unreadable line ({error})") from None
    if table.shape[1] != 3 or table.shape[0] < least:
        raise TrajectoryError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                              f"want {least} or more rows of 3")
    if not np.all(np.isfinite(table)):
        raise TrajectoryError(f"{path}: nan or inf in the data")
    edges, offsets, vctrl = table.T
    if not np.all(np.diff(edges) > 0):
        raise TrajectoryError(f"{path}: reference edges do not rise")
    return edges, offsets, vctrl


def lock_vctrl(params, band, offset_hz=0.0):
    """VCTRL at which the model's band runs offset_hz from the target frequency."""
    wanted = params.f_target + offset_hz

    def error(volts):
        return float(params.bands.frequency(band, volts)) - wanted
    try:
        return brentq(error, 0.0, params.vdd)
    except ValueError:
        raise TrajectoryError(f"band {band} of the model does not reach {wanted / 1e9:.4f} GHz") from None


def model_trajectory(params, band, phase_start_s, cycles, vctrl_lock, start_offset_hz=0.0, previous_phase_s=None):
    """Sampler error each reference period with SSPD_EN and FLL_EN high from the first.

    The band table is moved so that the model locks at vctrl_lock, which takes out the fit's absolute
    frequency error and leaves the loop's dynamics to compare. The loop bench presets VCTRL so that
    the free VCO runs on the target with the filter at rest, so the model starts with both
    capacitors at rest, start_offset_hz (the free VCO's measured error) from the target.
    """
    moved = params.f_target - float(params.bands.frequency(band, vctrl_lock))
    params = params.shifted(moved)
    start = lock_vctrl(params, band, start_offset_hz) if start_offset_hz else vctrl_lock
    loop = Loop(params, band, vctrl=start, phase_s=phase_start_s, previous_phase_s=previous_phase_s)
    steps = [loop.step(band, True, True, False) for _ in range(cycles)]
    if not (params.icp_up or params.icp_down) and any(cycle.helper_pulse for cycle in steps):
        raise TrajectoryError("the model's helper fires, and the gains hold no helper currents")
    return np.array([cycle.phase_error_s for cycle in steps])


def deviation(offsets, t_vco):
    """Offsets less their final value, unwrapped over the run.

    Each offset is read to the nearest VCO crossing, so a run that moves by more than half a period
    jumps by a period; unwrapping keeps such a run continuous, and its step larger than half a period.
    """
    offsets = np.asarray(offsets, dtype=float)
    continuous = np.unwrap(offsets * 2 * np.pi / t_vco) * t_vco / (2 * np.pi)
    return continuous - float(np.mean(continuous[-FINAL_CYCLES:]))


def model_error_pct(model, measured, t_vco):
    """Largest difference of two error trajectories, each about its final value, as a share of the step.

    The step is the measured trajectory's first deviation.
    """
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size < 2 * FINAL_CYCLES:
        raise TrajectoryError(f"trajectories of {model.size} and {measured.size} cycles cannot be compared")
    ours, theirs = deviation(model, t_vco), deviation(measured, t_vco)
    step = theirs[0]
    if abs(step) < 1e-12:
        raise TrajectoryError(f"the measured step is {step * 1e12:.3f} ps, too small to compare against")
    return float(np.max(np.abs(ours - theirs)) / abs(step) * 100)


def compare(params, band, path, start_offset_hz=0.0):
    """model_error_pct of the model against a loop bench trajectory file."""
    _, offsets, vctrl = read_cycles(path)
    t_vco = 1 / params.f_target
    measured = deviation(offsets, t_vco)
    final_vctrl = float(np.mean(vctrl[-FINAL_CYCLES:]))
    model = model_trajectory(params, band, measured[0], offsets.size, final_vctrl, start_offset_hz)
    return model_error_pct(model, offsets, t_vco), model


# ----------------------------------------------------------------------------
# Phase step in lock
# ----------------------------------------------------------------------------

STEP_LEAST = 5


def step_error_pct(model, measured):
    """Largest difference of two trajectories taken from the lock point, as a share of the measured start."""
    model, measured = np.asarray(model, dtype=float), np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size < STEP_LEAST:
        raise TrajectoryError(f"trajectories of {model.size} and {measured.size} cycles cannot be compared")
    if abs(measured[0]) < 1e-12:
        raise TrajectoryError(f"the measured start is {measured[0] * 1e12:.3f} ps, too small to compare against")
    return float(np.max(np.abs(model - measured)) / abs(measured[0]) * 100)


def compare_step(params, band, path, vctrl_lock):
    """The model against a step trajectory in lock (deviations from the lock point), from the same start.

    The loop is in lock when the step comes, so the model starts with both capacitors at vctrl_lock
    and only its phase off, and the pump keeps the lock point's held voltage from the period before.
    """
    _, deviations, _ = read_cycles(path, least=STEP_LEAST)
    model = model_trajectory(params, band, deviations[0], deviations.size, vctrl_lock, previous_phase_s=0.0)
    return step_error_pct(model, deviations), model, deviations

