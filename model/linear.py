# ============================================================================
# linear.py  linearised locked loop, continuous and sampled
# ============================================================================

import math

import control
import numpy as np

from model.loop import GAUSS_NODES, GAUSS_WEIGHTS


def detector_gain(params):
    """Mean pump current per radian of VCO phase at the lock point (A/rad)."""
    return params.pump_charge_per_volt * params.amplitude_v * params.f_ref


def filter_impedance(params):
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    s = control.tf("s")
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(params, band, vctrl):
    """Sampler, pump, filter and VCO as one continuous transfer function."""
    s = control.tf("s")
    kvco = 2 * math.pi * params.kvco(band, vctrl)
    return detector_gain(params) * filter_impedance(params) * kvco / s


def margins(params, band, vctrl):
    """Crossover (Hz) and phase margin (deg) of the sampler's loop."""
    _, phase_margin, _, crossover = control.margin(open_loop(params, band, vctrl))
    return crossover / (2 * math.pi), phase_margin


# ----------------------------------------------------------------------------
# Sampled form
# ----------------------------------------------------------------------------

def sampled_loop(params, band, vctrl):
    """State-space form of Loop.step near lock, states (V1, V2, lag in VCO cycles), input charge (C).

    The charge lands on C2 at the start of the period and the filter then relaxes exactly, as in the
    loop model; the VCO gain is taken at vctrl.
    """
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    total = c1 + c2
    tau = r * c1 * c2 / total
    t_ref = 1 / params.f_ref
    decay = math.exp(-t_ref / tau)
    kvco = params.kvco(band, vctrl)

    # Relaxation of (V1, V2) over one period
    mean_row = np.array([c1, c2]) / total
    difference = np.array([-1.0, 1.0])
    relax = np.outer([1.0, 1.0], mean_row) + decay * np.outer([-c2 / total, c1 / total], difference)

    # VCO cycles over the period per volt of (V1, V2) after the charge
    shape = np.sum(GAUSS_WEIGHTS * np.exp(-GAUSS_NODES * t_ref / tau))
    cycles_row = kvco * t_ref * (mean_row + shape * (np.array([0.0, 1.0]) - mean_row))

    a = np.zeros((3, 3))
    a[:2, :2] = relax
    a[2, :2] = -cycles_row
    a[2, 2] = 1.0
    b = np.zeros((3, 1))
    b[:2, 0] = relax @ np.array([0.0, 1.0 / c2])
    b[2, 0] = -cycles_row @ np.array([0.0, 1.0 / c2])
    return control.ss(a, b, np.array([[0.0, 0.0, 1.0]]), 0.0, t_ref)


def sampled_closed_loop(params, band, vctrl):
    """Lag in VCO cycles from an initial lag, with the sampler's small-signal charge per cycle."""
    plant = sampled_loop(params, band, vctrl)
    gain = params.pump_charge_per_volt * params.amplitude_v * 2 * math.pi
    return control.ss(plant.A + plant.B @ plant.C * gain, plant.B, plant.C, 0.0, plant.dt)
