# ============================================================================
# linear.py  linearised locked loop, continuous and sampled
# ============================================================================

import math

import control
import numpy as np
from scipy.optimize import brentq

from model.loop import GAUSS_NODES, GAUSS_WEIGHTS

SEARCH_HZ = (1e4, 1e9)
SEARCH_POINTS = 2000


def detector_gain(params):
    """Mean pump current per radian of VCO phase at the lock point (A/rad)."""
    return params.pump_charge_per_volt * params.amplitude_v * params.f_ref


def filter_impedance(params, s):
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(params, band, vctrl, hertz):
    """Loop gain at the sampler, broken at the VCO's lag behind the hold, at each frequency.

    The pump's charge takes pump_memory of the previous period's held voltage, a period late. The
    lagging part of K_vco follows VCTRL through a first-order lag. The sampler's pull turns the lag
    into VCO frequency directly, beside the pump and filter, so it adds pull_per_s (rad/s per rad).
    """
    s = 2j * np.pi * np.asarray(hertz, dtype=float)
    memory = 1 - params.pump_memory + params.pump_memory * np.exp(-s / params.f_ref)
    late = params.kvco_lag_fraction
    varactor = 1 - late + late / (1 + s * params.kvco_lag_s)
    kvco = 2 * math.pi * params.kvco(band, vctrl) * varactor
    return (detector_gain(params) * memory * filter_impedance(params, s) * kvco + params.pull_per_s) / s


def margins(params, band, vctrl):
    """Crossover (Hz) and phase margin (deg) of the sampler's loop.

    The crossover is the highest frequency at which the loop gain falls through one. The phase is
    unwrapped from the lowest frequency, where the two integrators hold it at -180 degrees.
    """
    grid = np.geomspace(*SEARCH_HZ, SEARCH_POINTS)
    gain = np.abs(open_loop(params, band, vctrl, grid))
    falling = np.flatnonzero((gain[:-1] >= 1) & (gain[1:] < 1))
    if not falling.size:
        raise ValueError(f"the loop gain never falls through one between {SEARCH_HZ[0]:.0e} and {SEARCH_HZ[1]:.0e} Hz")
    index = falling[-1]
    crossover = brentq(lambda hertz: abs(open_loop(params, band, vctrl, hertz)) - 1, grid[index], grid[index + 1])

    points = np.append(grid[:index + 1], crossover)
    phase = np.degrees(np.unwrap(np.angle(open_loop(params, band, vctrl, points))))
    phase += 360 * round((-180 - phase[0]) / 360)
    return float(crossover), float(180 + phase[-1])


# ----------------------------------------------------------------------------
# Sampled form
# ----------------------------------------------------------------------------

def sampled_closed_loop(params, band, vctrl):
    """Loop.step near lock as a sampled system, states (V1, V2, lag in VCO cycles, lagged VCTRL,
    previous lag), output the lag.

    The charge lands on C2 at the start of the period and the filter then relaxes exactly, as in the
    loop model; the VCO gain and the pull are taken at vctrl.
    """
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    total = c1 + c2
    tau = r * c1 * c2 / total
    t_ref = 1 / params.f_ref
    times = GAUSS_NODES * t_ref
    kvco = params.kvco(band, vctrl)
    hertz = float(params.bands.frequency(band, vctrl))
    late, tau_lag = params.kvco_lag_fraction, params.kvco_lag_s

    # VCTRL and its lagged copy over the period per volt of (V1, V2) after the charge and of the copy
    mean_row = np.array([c1, c2, 0.0]) / total
    difference = np.array([-c1, c1, 0.0]) / total
    own = np.array([0.0, 0.0, 1.0])

    def vctrl_row(time):
        return mean_row + math.exp(-time / tau) * difference

    def lagged_row(time):
        if not (late and tau_lag > 0):
            return vctrl_row(time)
        if abs(tau - tau_lag) < 1e-6 * tau_lag:
            shape = time / tau_lag * math.exp(-time / tau_lag)
        else:
            shape = tau / (tau - tau_lag) * (math.exp(-time / tau) - math.exp(-time / tau_lag))
        return mean_row * (1 - math.exp(-time / tau_lag)) + shape * difference + math.exp(-time / tau_lag) * own

    cycles_row = kvco * t_ref * sum(weight * ((1 - late) * vctrl_row(time) + late * lagged_row(time))
                                   for weight, time in zip(GAUSS_WEIGHTS, times))
    pull = t_ref * hertz * params.pull_per_s / params.f_target

    # Charge on C2 from the lag and the previous lag, states (V1, V2, lag, lagged VCTRL, previous lag)
    gain = params.pump_charge_per_volt * params.amplitude_v * 2 * math.pi
    charge = np.eye(5)
    charge[1, 2] += gain * (1 - params.pump_memory) / c2
    charge[1, 4] += gain * params.pump_memory / c2

    # One period from the state after the charge
    evolve = np.zeros((5, 5))
    evolve[0, [0, 1, 3]] = mean_row - c2 / c1 * math.exp(-t_ref / tau) * difference
    evolve[1, [0, 1, 3]] = vctrl_row(t_ref)
    evolve[2, [0, 1, 3]] = -cycles_row
    evolve[2, 2] = 1.0 - pull
    evolve[3, [0, 1, 3]] = lagged_row(t_ref)
    evolve[4, 2] = 1.0
    a = evolve @ charge
    return control.ss(a, np.zeros((5, 1)), np.array([[0.0, 0.0, 1.0, 0.0, 0.0]]), 0.0, t_ref)
