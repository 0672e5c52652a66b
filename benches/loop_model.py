# ============================================================================
# loop_model.py  loop model against the transistor phase step
# ============================================================================

import sys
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
        crossover, margin = linear.margins(params, band, vlock)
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
        "model_kvco_mhz_per_v":    params.kvco(band, vlock) / 1e6,
        "model_amplitude_v":       params.amplitude_v,
        "model_pump_fc_per_mv":    params.pump_charge_per_volt * 1e12,
        "model_pump_max_fc":       params.pump_charge_max * 1e15,
        "model_r_kohm":            params.r_ohm / 1e3,
        "model_c1_pf":             params.c1_f * 1e12,
        "model_c2_pf":             params.c2_f * 1e12,
        "model_crossover_mhz":     crossover / 1e6,
        "model_phase_margin_deg":  margin,
    }
