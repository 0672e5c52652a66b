# ============================================================================
# test_measure.py  known answers for the sign-off measurements
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from measure.measure import (duty_cycle, excursion, freq_error_ppm, frequency_from_crossings, mean_power_mw,
                           phase_drift_ps, phase_offsets, ref_spur_dbc_from_crossings, ref_spur_dbc_from_ripple,
                           ref_spur_dbc_last_cycles, settled_from, settled_level, window_mean, worst)
from measure.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"

F_REF = 200e6
F_VCO = 3.2e9
T_REF = 1 / F_REF
T_VCO = 1 / F_VCO


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def reference_edges(count, start=1e-9):
    return start + T_REF * np.arange(count)


def vco_from_phase(phase, count, f_vco=F_VCO, start=0.0):
    """Rising crossings where 2 pi f_vco (t - start) + phase(t) reaches 2 pi n."""
    n = np.arange(count, dtype=float)
    t = start + n / f_vco
    for _ in range(8):
        t = start + (n - phase(t) / (2 * np.pi)) / f_vco
    return t


def trapezoid_clock(time, period, high, edge, low_level=0.0, high_level=1.8):
    """A clock whose high time at the mid level is exactly high."""
    corners = np.array([0.0, edge, high, high + edge, period])
    levels = np.array([low_level, high_level, high_level, low_level, low_level])
    return np.interp(np.mod(time, period), corners, levels)


def uneven_time(stop, smallest, largest, seed=7):
    steps = np.random.default_rng(seed).uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# ----------------------------------------------------------------------------
# frequency_from_crossings
# ----------------------------------------------------------------------------

def test_frequency_is_the_least_squares_slope():
    n = 101
    t = 0.4e-9 + np.arange(n) * T_VCO

    # End errors that leave the least-squares slope alone but move first-to-last by 320 ppm.
    d = 5e-12
    t[0] -= d
    t[-1] += d
    t[1] += d * (n - 1) / (n - 3)
    t[-2] -= d * (n - 1) / (n - 3)

    assert frequency_from_crossings(t) == pytest.approx(F_VCO, rel=1e-9)


def test_frequency_of_a_slow_clock():
    assert frequency_from_crossings(reference_edges(5)) == pytest.approx(F_REF, rel=1e-12)


@pytest.mark.parametrize("times, message", [
    ([],                    "0 values"),
    ([1e-9],                "1 values"),
    ([1e-9, 2e-9, 1.5e-9],  "not increasing"),
    ([1e-9, 1e-9, 2e-9],    "not increasing"),
    ([1e-9, np.nan, 3e-9],  "nan or inf"),
    (["a", "b"],            "not a sequence of numbers"),
    ([[1e-9, 2e-9]],        "flat sequence"),
])
def test_frequency_rejects_bad_crossings(times, message):
    with pytest.raises(WaveformError, match=message):
        frequency_from_crossings(times)


# ----------------------------------------------------------------------------
# freq_error_ppm
# ----------------------------------------------------------------------------

def vco_two_rates(error_before_ppm, error_ppm, switch, count):
    """VCO crossings whose frequency error steps from error_before_ppm to error_ppm at time switch."""
    f_before = F_VCO * (1 + error_before_ppm * 1e-6)
    f_after = F_VCO * (1 + error_ppm * 1e-6)
    n = np.arange(count, dtype=float)
    n_switch = switch * f_before
    return np.where(n < n_switch, n / f_before, switch + (n - n_switch) / f_after)


@pytest.mark.parametrize("error_ppm", [50.0, -50.0, 0.0])
def test_freq_error_uses_only_the_last_cycles(error_ppm):
    ref = reference_edges(60)
    vco = vco_two_rates(3000.0, error_ppm, switch=ref[10], count=16 * 62)

    assert freq_error_ppm(vco, ref) == pytest.approx(error_ppm, abs=0.05)


def test_freq_error_against_ratio():
    ref = 1e-9 + np.arange(45) / 100e6
    vco = vco_two_rates(0.0, 20.0, switch=0.0, count=32 * 46)

    assert freq_error_ppm(vco, ref, ratio=32) == pytest.approx(20.0, abs=0.05)
    assert freq_error_ppm(vco, ref, ratio=16) == pytest.approx(1e6, rel=1e-4)


def test_freq_error_rejects_short_or_truncated_records():
    ref = reference_edges(60)
    vco = vco_two_rates(0.0, 10.0, switch=0.0, count=16 * 62)

    with pytest.raises(WaveformError, match="need 61 for 60 cycles"):
        freq_error_ppm(vco, ref, cycles=60)
    with pytest.raises(WaveformError, match="gap"):
        freq_error_ppm(vco[vco < ref[-5]], ref)
    with pytest.raises(WaveformError, match="0 inside"):
        freq_error_ppm(vco[vco < ref[10]], ref)
    with pytest.raises(WaveformError, match="whole number"):
        freq_error_ppm(vco, ref, cycles=0)
    with pytest.raises(WaveformError, match="ratio"):
        freq_error_ppm(vco, ref, ratio=-16)


# ----------------------------------------------------------------------------
# phase_offsets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lead, expected", [
    (7e-12,   7e-12),
    (-7e-12,  -7e-12),
    (200e-12, 200e-12 - T_VCO),
    (-200e-12, T_VCO - 200e-12),
])
def test_phase_offsets_sign_and_wrap(lead, expected):
    ref = reference_edges(20, start=T_REF)
    vco = lead + np.arange(16 * 22) * T_VCO

    assert phase_offsets(vco, ref) == pytest.approx(np.full(ref.size, expected), abs=1e-16)


def test_phase_offsets_tie_goes_late():
    assert phase_offsets([0.0, 1.0, 2.0], [0.5, 1.5, 2.0]) == pytest.approx([0.5, 0.5, 0.0])


def test_phase_offsets_reject_edges_outside_the_record():
    vco = np.arange(100) * T_VCO
    with pytest.raises(WaveformError, match="1 outside the span"):
        phase_offsets(vco, [-1e-12, 1e-9])
    with pytest.raises(WaveformError, match="0 values"):
        phase_offsets(vco, [])


@pytest.mark.parametrize("skew", [1.3e-9, -1.3e-9])
def test_phase_offsets_between_two_slow_clocks(skew):
    div = 2e-9 + T_REF * np.arange(10)
    refp = div[2:8] - skew

    assert phase_offsets(div, refp) == pytest.approx(np.full(6, skew), abs=1e-18)


def test_phase_offsets_refuse_an_edge_past_a_windowed_record():
    div = 2e-9 + T_REF * np.arange(10)
    refp = div + 2.2e-9

    with pytest.raises(WaveformError, match="1 outside the span"):
        phase_offsets(div, refp)
    assert phase_offsets(div, refp[:-1]) == pytest.approx(np.full(9, -2.2e-9), abs=1e-18)


# ----------------------------------------------------------------------------
# phase_drift_ps
# ----------------------------------------------------------------------------

def vco_drifting(step, count_ref=60, offset=5e-12):
    """VCO crossings that gain step on the reference every reference cycle."""
    return 1e-9 + offset + np.arange(16 * (count_ref + 2)) * (T_REF + step) / 16


@pytest.mark.parametrize("step, expected", [(0.1e-12, 3.1), (-0.1e-12, -3.1), (0.0, 0.0)])
def test_phase_drift_last_minus_first(step, expected):
    ref = reference_edges(60)

    # Groups hold edges 0..9 and 31..40 of the last 41, whose means lie 31 cycles apart.
    assert phase_drift_ps(vco_drifting(step), ref) == pytest.approx(expected, abs=1e-3)


def test_phase_drift_unwraps_past_half_a_period():
    ref = reference_edges(60)

    assert phase_drift_ps(vco_drifting(10e-12), ref) == pytest.approx(310.0, abs=0.01)


def test_phase_drift_group_and_cycles():
    ref = reference_edges(60)
    vco = vco_drifting(0.1e-12)

    assert phase_drift_ps(vco, ref, cycles=20, group=5) == pytest.approx(1.6, abs=1e-3)
    with pytest.raises(WaveformError, match="two groups of 25"):
        phase_drift_ps(vco, ref, group=25)
    with pytest.raises(WaveformError, match="need 61"):
        phase_drift_ps(vco, ref, cycles=60)
    with pytest.raises(WaveformError, match="outside the span"):
        phase_drift_ps(vco[vco > ref[30]], ref)


# ----------------------------------------------------------------------------
# settled_from
# ----------------------------------------------------------------------------

def decaying(step, count=100, tau=8.0, final=3e-12):
    return final + step * np.exp(-np.arange(count) / tau)


@pytest.mark.parametrize("step", [50e-12, -50e-12])
def test_settled_from_an_exponential_step(step):
    # 50 ps exp(-n / 8) stays above 2 ps up to n = 25 and above 1 ps up to n = 31.
    assert settled_from(decaying(step), 2e-12) == 26
    assert settled_from(decaying(step), 1e-12) == 32


def test_settled_from_a_late_slip_and_a_flat_record():
    offsets = decaying(50e-12)
    offsets[45] += 5e-12

    assert settled_from(offsets, 2e-12) == 46
    assert settled_from(np.full(20, 7e-12), 1e-12) == 0


@pytest.mark.parametrize("offsets, tolerance, tail, message", [
    (np.zeros(5),          1e-12, 10, "need at least 10"),
    ([0.0, np.nan, 0.0],   1e-12, 1,  "nan or inf"),
    (np.zeros(20),         0.0,   10, "tolerance"),
    (np.zeros(20),         1e-12, 0,  "whole number"),
    ("garbled",            1e-12, 10, "not a sequence"),
])
def test_settled_from_rejects_bad_input(offsets, tolerance, tail, message):
    with pytest.raises(WaveformError, match=message):
        settled_from(offsets, tolerance, tail)


# ----------------------------------------------------------------------------
# settled_level
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("final, step", [(1.624, 0.06), (1.0896, -0.024)])
def test_settled_level_of_an_exponential(final, step):
    # Means of final + step exp(-t / 40 ns) over 10 ns windows ending at 30, 45 and 60 ns.
    tau = 40e-9
    ends = np.array([30e-9, 45e-9, 60e-9])
    means = final + step * tau / 10e-9 * (np.exp(-(ends - 10e-9) / tau) - np.exp(-ends / tau))
    assert settled_level(means) == pytest.approx(final, abs=1e-9)


@pytest.mark.parametrize("levels", [[1.0, 1.0, 1.2], [1.0, 1.1, 1.0], [1.0, 1.1, 1.2], [1.0, 1.1, 1.195]])
def test_settled_level_keeps_the_last_mean_without_a_geometric_approach(levels):
    assert settled_level(levels) == levels[-1]


def test_settled_level_rejects_bad_input():
    with pytest.raises(WaveformError, match="need at least 3"):
        settled_level([1.0, 1.1])
    with pytest.raises(WaveformError, match="nan or inf"):
        settled_level([1.0, np.nan, 1.1])


# ----------------------------------------------------------------------------
# window_mean
# ----------------------------------------------------------------------------

def test_window_mean_of_a_ramp_and_a_sine():
    time = np.linspace(0.0, 10e-9, 1001)
    assert window_mean(time, 2.0 + 1e8 * time, 2e-9, 6e-9) == pytest.approx(2.4, abs=1e-12)
    sine = 0.9 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert window_mean(time, sine, 1e-9, 9e-9) == pytest.approx(0.9, abs=1e-5)


def test_window_mean_between_samples_of_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 1.0, 1.5, 4.0])
    assert window_mean(time, value, 0.5, 3.5) == pytest.approx(2.0)


def test_window_mean_rejects_bad_windows():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(WaveformError, match="not inside"):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(WaveformError, match="not inside"):
        window_mean(time, time, 0.6, 0.4)
    with pytest.raises(WaveformError, match="samples for"):
        window_mean(time, time[:-1], 0.1, 0.4)


# ----------------------------------------------------------------------------
# ref_spur_dbc_from_crossings
# ----------------------------------------------------------------------------

def modulated_vco(beta, cycles=21.3, f_vco=F_VCO * (1 + 30e-6), extra=0.0):
    def phase(t):
        return (beta * np.sin(2 * np.pi * F_REF * t + 0.7)
                + extra * np.sin(2 * np.pi * 2 * F_REF * t + 0.2))
    return vco_from_phase(phase, int(cycles * f_vco / F_REF), f_vco=f_vco, start=0.37e-9)


@pytest.mark.parametrize("dbc", [-45.0, -60.0, -80.0])
def test_spur_from_crossings_known_modulation(dbc):
    beta = 2 * 10 ** (dbc / 20)

    assert ref_spur_dbc_from_crossings(modulated_vco(beta), F_REF) == pytest.approx(dbc, abs=0.05)


def test_spur_from_crossings_ignores_the_second_harmonic():
    beta = 2 * 10 ** (-60 / 20)

    assert ref_spur_dbc_from_crossings(modulated_vco(beta, extra=5 * beta), F_REF) == pytest.approx(-60, abs=0.05)


def test_spur_from_crossings_rejects_bad_records():
    vco = modulated_vco(2e-3)
    with pytest.raises(WaveformError, match="need 2"):
        ref_spur_dbc_from_crossings(vco[:20], F_REF)
    with pytest.raises(WaveformError, match="too few"):
        ref_spur_dbc_from_crossings(np.arange(40) / 500e6, F_REF)
    with pytest.raises(WaveformError, match="f_ref"):
        ref_spur_dbc_from_crossings(vco, 0.0)
    with pytest.raises(WaveformError, match="not increasing"):
        ref_spur_dbc_from_crossings(vco[::-1], F_REF)


# ----------------------------------------------------------------------------
# ref_spur_dbc_last_cycles
# ----------------------------------------------------------------------------

def vco_modulated_after(change, before, after, cycles=18):
    """VCO crossings with an f_ref phase modulation of peak before up to change and after from there."""
    def phase(t):
        return np.where(t < change, before, after) * np.sin(2 * np.pi * F_REF * t + 0.7)
    return vco_from_phase(phase, int(cycles * F_VCO / F_REF), start=0.37e-9)


@pytest.mark.parametrize("dbc", [-45.0, -51.0, -70.0])
def test_spur_last_cycles_reads_only_the_window(dbc):
    # Ten cycles end at the last edge. The cycles before them carry a spur
    # 20 dB higher, which any crossing taken from before the window would show.
    edges = reference_edges(16, start=7.13e-9)
    beta = 2 * 10 ** (dbc / 20)
    vco = vco_modulated_after(edges[-11], 10 * beta, beta)

    assert ref_spur_dbc_last_cycles(vco, edges, 10) == pytest.approx(dbc, abs=0.05)
    assert ref_spur_dbc_last_cycles(vco, edges[:-1], 10) > dbc + 3


def test_spur_last_cycles_of_twice_the_modulation():
    edges = reference_edges(16, start=7.13e-9)
    beta = 2 * 10 ** (-60 / 20)

    single = ref_spur_dbc_last_cycles(vco_modulated_after(0.0, beta, beta), edges, 10)
    double = ref_spur_dbc_last_cycles(vco_modulated_after(0.0, 2 * beta, 2 * beta), edges, 10)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.02)


def test_spur_last_cycles_rejects_bad_records():
    edges = reference_edges(16, start=7.13e-9)
    vco = vco_modulated_after(0.0, 2e-3, 2e-3)
    with pytest.raises(WaveformError, match="does not cover"):
        ref_spur_dbc_last_cycles(vco[vco < edges[-1] - 0.1e-9], edges, 10)
    with pytest.raises(WaveformError, match="does not cover"):
        ref_spur_dbc_last_cycles(vco[vco > edges[-11] + 0.1e-9], edges, 10)
    with pytest.raises(WaveformError, match="need 11"):
        ref_spur_dbc_last_cycles(vco, edges[:8], 10)
    with pytest.raises(WaveformError, match="nan or inf"):
        ref_spur_dbc_last_cycles(np.where(vco > 40e-9, np.nan, vco), edges, 10)
    with pytest.raises(WaveformError, match="not increasing"):
        ref_spur_dbc_last_cycles(vco, edges[::-1], 10)


# ----------------------------------------------------------------------------
# excursion
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last", [(0.6e-12, -0.4e-12), (-0.4e-12, 0.6e-12)])
def test_excursion_from_the_mean_in_either_order(first, last):
    # 11 offsets about a 5 ps lock point: the mean moves by 0.2 ps / 11.
    offsets = np.full(11, 5e-12)
    offsets[0], offsets[-1] = first, last
    offsets[[0, -1]] += 5e-12
    expected = 0.6e-12 - 0.2e-12 / 11

    assert excursion(offsets, 10) == pytest.approx(expected, rel=1e-9)
    assert excursion(2 * offsets - 5e-12, 10) == pytest.approx(2 * expected, rel=1e-9)
    assert excursion(-offsets, 10) == pytest.approx(expected, rel=1e-9)


def test_excursion_reads_only_the_last_cycles():
    offsets = np.concatenate(([40e-12, -30e-12], np.full(11, 2e-12)))
    offsets[-1] += 0.33e-12

    assert excursion(offsets, 10) == pytest.approx(0.33e-12 * 10 / 11, rel=1e-9)
    assert excursion(offsets, 11) > 25e-12


@pytest.mark.parametrize("offsets, cycles, message", [
    (np.zeros(10), 10, "need 11"),
    (np.array([0.0, np.nan] + [0.0] * 10), 10, "nan or inf"),
    (np.zeros(12), 0, "whole number"),
    (np.zeros(12), 2.5, "whole number"),
    ("garbled", 10, "not a sequence"),
])
def test_excursion_rejects_bad_input(offsets, cycles, message):
    with pytest.raises(WaveformError, match=message):
        excursion(offsets, cycles)


# ----------------------------------------------------------------------------
# ref_spur_dbc_from_ripple
# ----------------------------------------------------------------------------

KVCO = 400e6


def vctrl_ripple(amplitude, periods=20.4, harmonic=0.0):
    time = uneven_time(periods * T_REF, 1e-12, 11e-12)
    vctrl = (0.9 + 1e-3 * time / (periods * T_REF)
             + amplitude * np.sin(2 * np.pi * F_REF * time + 1.1)
             + harmonic * np.sin(2 * np.pi * 3 * F_REF * time))
    return time, vctrl


def test_spur_from_ripple_known_amplitude():
    # 1 mV at 400 MHz/V is 400 kHz peak, 2 mrad at 200 MHz, so -60 dBc.
    time, vctrl = vctrl_ripple(1e-3, harmonic=3e-3)

    assert ref_spur_dbc_from_ripple(time, vctrl, KVCO, F_REF) == pytest.approx(-60.0, abs=0.02)
    assert ref_spur_dbc_from_ripple(time, vctrl, -KVCO, F_REF) == pytest.approx(-60.0, abs=0.02)
    assert ref_spur_dbc_from_ripple(time, vctrl, 2 * KVCO, F_REF) == pytest.approx(-60 + 20 * math.log10(2), abs=0.02)


def test_spur_from_ripple_rejects_bad_input():
    time, vctrl = vctrl_ripple(1e-3)
    with pytest.raises(WaveformError, match="values for"):
        ref_spur_dbc_from_ripple(time, vctrl[:-1], KVCO, F_REF)
    with pytest.raises(WaveformError, match="kvco"):
        ref_spur_dbc_from_ripple(time, vctrl, 0.0, F_REF)
    with pytest.raises(WaveformError, match="need 2"):
        ref_spur_dbc_from_ripple(time[time < 1.5 * T_REF], vctrl[time < 1.5 * T_REF], KVCO, F_REF)
    with pytest.raises(WaveformError, match="nan or inf"):
        ref_spur_dbc_from_ripple(time, np.where(time > 10e-9, np.nan, vctrl), KVCO, F_REF)


# ----------------------------------------------------------------------------
# Both spur methods on one modulation
# ----------------------------------------------------------------------------

def test_spur_of_a_periodic_frequency_dip_both_ways():
    # The VCO runs 19.4 MHz slow for 400 ps of every 5 ns, so its f_ref line is
    # 2 df sin(pi d) / pi with d = 0.08, which is -42.29 dBc.
    step = 1e-12
    time = np.arange(0.0, 25 * T_REF, step)
    frequency = F_VCO - 19.4e6 * (np.mod(time, T_REF) < 400e-12)
    cycles = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * step)))
    vco = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    vctrl = 0.9 + (frequency - F_VCO) / KVCO

    assert ref_spur_dbc_from_crossings(vco, F_REF) == pytest.approx(-42.29, abs=0.05)
    assert ref_spur_dbc_from_ripple(time, vctrl, KVCO, F_REF) == pytest.approx(-42.29, abs=0.05)


# ----------------------------------------------------------------------------
# duty_cycle
# ----------------------------------------------------------------------------

def test_duty_cycle_of_a_clock_and_its_inverse():
    time = uneven_time(10.3e-9, 2e-12, 9e-12)
    clock = trapezoid_clock(time + 0.2e-9, period=1e-9, high=0.4e-9, edge=50e-12)

    assert duty_cycle(time, clock, 0.9) == pytest.approx(40.0, abs=0.01)
    assert duty_cycle(time, 1.8 - clock, 0.9) == pytest.approx(60.0, abs=0.01)


def test_duty_cycle_depends_on_level_with_slow_edges():
    # With 200 ps edges a 0.45 V step in level moves each crossing 50 ps, so the high time by 100 ps.
    time = np.linspace(0.0, 5e-9, 5001)
    clock = trapezoid_clock(time, period=1e-9, high=0.5e-9, edge=200e-12)

    assert duty_cycle(time, clock, 0.9) == pytest.approx(50.0, abs=0.01)
    assert duty_cycle(time, clock, 0.45) == pytest.approx(60.0, abs=0.01)
    assert duty_cycle(time, clock, 1.35) == pytest.approx(40.0, abs=0.01)


def test_duty_cycle_from_a_wrdata_file():
    columns = read_wrdata(CASES / "clock_supply.data", ["v(clk)", "i(vdd)"])

    assert duty_cycle(columns["time"], columns["v(clk)"], 0.9) == pytest.approx(40.0, abs=1e-6)


def test_duty_cycle_rejects_bad_input():
    time = np.linspace(0.0, 5e-9, 501)
    clock = trapezoid_clock(time, period=1e-9, high=0.4e-9, edge=50e-12)
    with pytest.raises(WaveformError, match="0 rising crossings"):
        duty_cycle(time, clock, 2.0)
    with pytest.raises(WaveformError, match="1 rising crossings"):
        duty_cycle(time[time < 1e-9], clock[time < 1e-9], 0.9)
    with pytest.raises(WaveformError, match="samples for"):
        duty_cycle(time, clock[1:], 0.9)
    with pytest.raises(WaveformError, match="not increasing"):
        duty_cycle(time[::-1], clock, 0.9)


# ----------------------------------------------------------------------------
# mean_power_mw
# ----------------------------------------------------------------------------

def test_power_from_a_wrdata_file():
    columns = read_wrdata(CASES / "clock_supply.data", ["v(clk)", "i(vdd)"])
    time, current = columns["time"], columns["i(vdd)"]

    assert mean_power_mw(time, current, 1.8, 0.0, 4e-9) == pytest.approx(3.096, rel=1e-9)
    assert mean_power_mw(time, current, 1.8, 0.77e-9, 1.77e-9) == pytest.approx(3.096, rel=1e-9)
    assert mean_power_mw(time, current, 1.8, 0.1e-9, 0.3e-9) == pytest.approx(5.04, rel=1e-9)
    assert mean_power_mw(time, current, 1.8, 0.5e-9, 0.9e-9) == pytest.approx(1.8, rel=1e-9)


def test_power_weights_uneven_steps():
    # Dense samples in the second half would pull a plain sample mean towards 3 mA.
    time = np.concatenate((np.linspace(0.0, 1e-9, 11), np.linspace(1.001e-9, 2e-9, 1000)))
    current = np.where(time <= 1e-9, -1e-3, -3e-3)

    assert mean_power_mw(time, current, 1.8, 0.0, 2e-9) == pytest.approx(3.6, rel=1e-3)
    assert mean_power_mw(time, -current, 1.8, 0.0, 2e-9) == pytest.approx(-3.6, rel=1e-3)


def test_power_rejects_bad_windows_and_input():
    time = np.linspace(0.0, 1e-9, 101)
    current = np.full(time.size, -1e-3)
    with pytest.raises(WaveformError, match="not inside the data"):
        mean_power_mw(time, current, 1.8, 0.5e-9, 1.5e-9)
    with pytest.raises(WaveformError, match="not inside the data"):
        mean_power_mw(time, current, 1.8, -0.1e-9, 0.5e-9)
    with pytest.raises(WaveformError, match="not inside the data"):
        mean_power_mw(time, current, 1.8, 0.6e-9, 0.4e-9)
    with pytest.raises(WaveformError, match="vdd"):
        mean_power_mw(time, current, 0.0, 0.0, 1e-9)
    with pytest.raises(WaveformError, match="samples for"):
        mean_power_mw(time, current[:-1], 1.8, 0.0, 1e-9)
    with pytest.raises(WaveformError, match="nan or inf"):
        mean_power_mw(time, np.full(time.size, np.nan), 1.8, 0.0, 1e-9)


# ----------------------------------------------------------------------------
# worst
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, how, expected", [
    ([3.0, -7.0, 5.0],  "magnitude", -7.0),
    ([-7.0, 3.0, 5.0],  "magnitude", -7.0),
    ([3.0, 7.0, -5.0],  "magnitude", 7.0),
    ([-5.0, 3.0, 7.0],  "magnitude", 7.0),
    ([1.0, 2.0],        "max",       2.0),
    ([2.0, 1.0],        "max",       2.0),
    ([1.0, 2.0],        "min",       1.0),
    ([2.0, 1.0],        "min",       1.0),
    ([-4.0],            "magnitude", -4.0),
])
def test_worst_in_either_order(values, how, expected):
    assert worst(values, how) == expected


@pytest.mark.parametrize("values, how, message", [
    ([],            "max",     "0 values"),
    ([1.0, np.nan], "max",     "nan or inf"),
    ([1.0, 2.0],    "largest", "magnitude, min or max"),
    (None,          "max",     "flat sequence"),
])
def test_worst_rejects_bad_input(values, how, message):
    with pytest.raises(WaveformError, match=message):
        worst(values, how)
