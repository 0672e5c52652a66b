# ============================================================================
# loop_model.py  loop model against the transistor phase step
# ============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure import deadzone, waveform  # noqa: E402
from model import compare, linear  # noqa: E402
from model.params import ParameterError  # noqa: E402


class LoopModelError(ValueError):
    pass


# Figures of the model bench's set that the comparison prints beside its own
SET_FIGURES = ("preset_band", "lock_vctrl_v", "kvco_lock_mhz_per_v", "detector_gain_fc_per_rad", "dead_zone_ps",
               "helper_offset_pump_ps", "pull_lag_early_ps", "pull_lag_late_ps")


def gain_figures(params, band, vlock):
    """The gains that a comparison used, and the loop's crossover and margin on them."""
    crossover, margin = linear.margins(params, band, vlock)
    return {
        "model_kvco_mhz_per_v":    params.kvco(band, vlock) / 1e6,
        "model_amplitude_v":       params.amplitude_v,
        "model_pump_fc_per_mv":    params.pump_charge_per_volt * 1e12,
        "model_pump_max_fc":       params.pump_charge_max * 1e15,
        "model_r_kohm":            params.r_ohm / 1e3,
        "model_c1_pf":             params.c1_f * 1e12,
        "model_c2_pf":             params.c2_f * 1e12,
        "model_pull_ppm_per_ps":   params.pull_per_s / 1e6,
        "model_kvco_lag_fraction": params.kvco_lag_fraction,
        "model_kvco_lag_ns":       params.kvco_lag_s * 1e9,
        "model_pump_memory":       params.pump_memory,
        "model_crossover_mhz":     crossover / 1e6,
        "model_phase_margin_deg":  margin,
    }


def model_error(trajectory_path, band, params=None, start_offset_hz=0.0):
    """model_error_pct of the loop model against a transistor trajectory, with the figures it used.

    The block gains are measured at this corner by the model bench's own fixtures unless params is
    given. The model starts at the trajectory's first phase with its filter at rest, start_offset_hz
    from the target (the free VCO's error before the pumps are enabled), and both trajectories are
    taken about their final values.
    """
    try:
        if params is None:
            params, _, _, _ = model_bench.measured_params(model_bench.Runner(band))
        edges, offsets, vctrl = compare.read_cycles(trajectory_path)
        error, model = compare.compare(params, band, trajectory_path, start_offset_hz)
        vlock = float(np.mean(vctrl[-compare.FINAL_CYCLES:]))
    except (model_bench.BenchError, waveform.WaveformError, deadzone.DeadZoneError, ParameterError,
            compare.TrajectoryError) as failure:
        raise LoopModelError(f"model comparison: {failure}") from None

    measured = compare.deviation(offsets, 1 / params.f_target)
    ours = compare.deviation(model, 1 / params.f_target)
    worst = int(np.argmax(np.abs(ours - measured)))
    return {
        "model_error_pct":         error,
        "model_step_ps":           measured[0] * 1e12,
        "model_cycles":            offsets.size,
        "model_worst_cycle":       worst,
    } | gain_figures(params, band, vlock)


# ----------------------------------------------------------------------------
# Phase step in lock
# ----------------------------------------------------------------------------

def lock_set(band):
    """The model bench's gain set at this corner with band as the lock band: its parameters, lock VCTRL
    and figures. The helper is left out, because its dead zone keeps it idle in a step from lock,
    which the loop bench checks on the transistor cycles' own UPD and DND. The sweep's least pulses
    put the model's first helper pulse within 10 ps of the lock point at fast, well inside the pump's
    charge window, and the flag fixture that would place it cost about a third more of this set."""
    try:
        params, _, vlock, figures = model_bench.measured_params(model_bench.Runner(band, lock_only=True))
    except (model_bench.BenchError, waveform.WaveformError, deadzone.DeadZoneError, ParameterError) as failure:
        raise LoopModelError(f"model comparison: {failure}") from None
    return replace(params, min_pulse_up_s=math.inf, min_pulse_down_s=math.inf), vlock, figures


def lock_model_error(trajectory_path, band, gains=None):
    """model_error_pct of the loop model against a transistor step in lock, with the figures it used.

    The gains are lock_set's (params, vlock, figures), measured here unless given. Only the step's
    start comes from the transistor run: the model sits at its own lock point, with the phase off by
    the first deviation.
    """
    params, vlock, figures = gains or lock_set(band)
    try:
        error, model, measured = compare.compare_step(params, band, trajectory_path, vlock)
    except (model_bench.BenchError, waveform.WaveformError, deadzone.DeadZoneError, ParameterError,
            compare.TrajectoryError) as failure:
        raise LoopModelError(f"model comparison: {failure}") from None

    worst = int(np.argmax(np.abs(model - measured)))
    return {
        "model_error_pct":         error,
        "model_step_ps":           measured[0] * 1e12,
        "model_cycles":            measured.size,
        "model_worst_cycle":       worst,
        "model_final_ps":          model[-1] * 1e12,
    } | gain_figures(params, band, vlock) | {f"model_{name}": value for name, value in figures.items()
                                             if name in SET_FIGURES}

