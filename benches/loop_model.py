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
from model.params import BandTable, LoopParams, ParameterError  # noqa: E402

FILTER_FIXTURE = ROOT / "benches/loop_filter_step.sp"


class LoopModelError(ValueError):
    pass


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

def lock_params(band, vlock, slope_v, common_v, runner=None):
    """Loop parameters of the sampler, pump, filter and VCO alone, for a comparison in lock.

    The helper does not act in lock, so its pump is left at zero current. The band table comes
    from the model bench's VCO deck in band alone, pinned at its settled lock run, the pump from
    its still-tank fixture at the held common mode common_v, read at vlock between its VCTRL
    levels, the filter from its current step, and the sampler's gain slope_v (V per radian about
    the lock point) from the caller.
    """
    runner = runner or model_bench.Runner(band)
    target = model_bench.F_REF * model_bench.RATIO
    lock = model_bench.lock_gain(runner.run_lock(band, vlock), target, f"lock run on band {band}")
    if abs(lock["vctrl"] - lock["centre"]) > model_bench.LOCK_SPAN:
        lock = model_bench.lock_gain(runner.run_lock(band, lock["vctrl"], "model_vco_lock_again"), target,
                                     f"second lock run on band {band}")
    first, _ = runner.run_vco(band)
    bands = BandTable(model_bench.band_points(first, {}, band)).pinned(band, lock["vctrl"], target, lock["slope"])

    fits = {level: model_bench.pump_fit(*model_bench.pump_cycles(data, runner.vdd).T)
            for level, data in runner.run_pump(common_v, slope_v).items()}
    levels = [model_bench.PUMP_VCTRL[level] for level in fits]
    gain = float(np.interp(vlock, levels, [fit[0] for fit in fits.values()]))
    charge_max = float(np.interp(vlock, levels, [fit[1] for fit in fits.values()]))

    settings = {"vmid": model_bench.VMID, "tfilt": model_bench.FILTER_START, "ifilt": model_bench.FILTER_AMPS}
    runner.deck("loop_filter_run", "loop filter", settings, [FILTER_FIXTURE], [],
                [model_bench.tran(model_bench.HELPER_STOP), "wrdata filter.txt v(fv)"])
    r_ohm, c1, c2 = model_bench.filter_fit(runner.read("filter.txt", ["fv"]))
    return LoopParams(
        f_ref=model_bench.F_REF, ratio=model_bench.RATIO, bands=bands, amplitude_v=slope_v,
        pump_charge_per_volt=abs(gain), pump_charge_max=charge_max, icp_up=0.0, icp_down=0.0,
        dead_zone_s=model_bench.T_VCO / 2, helper_offset_s=0.0, r_ohm=r_ohm, c1_f=c1, c2_f=c2,
        vmid=model_bench.VMID, vdd=runner.vdd, source=f"loop bench at {runner.corner}, in lock", corner=runner.corner)


def lock_model_error(trajectory_path, band, vlock, slope_v, common_v, params=None):
    """model_error_pct of the loop model against a transistor step in lock, with the figures it used."""
    try:
        if params is None:
            params = lock_params(band, vlock, slope_v, common_v)
        error, model, measured = compare.compare_step(params, band, trajectory_path, vlock)
    except (model_bench.BenchError, waveform.WaveformError, ParameterError, compare.TrajectoryError) as failure:
        raise LoopModelError(f"model comparison: {failure}") from None

    worst = int(np.argmax(np.abs(model - measured)))
    return {
        "model_error_pct":         error,
        "model_step_ps":           measured[0] * 1e12,
        "model_cycles":            measured.size,
        "model_worst_cycle":       worst,
        "model_final_ps":          model[-1] * 1e12,
    } | gain_figures(params, band, vlock)

