# ============================================================================
# measure.py  sign-off figures from simulated waveforms
# ============================================================================

import math

import numpy as np

from measure.waveform import WaveformError, crossings


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _samples(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1:
        raise WaveformError(f"{name}: expected a flat sequence, got shape {array.shape}")
    if array.size < minimum:
        raise WaveformError(f"{name}: {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name}: contains nan or inf")
    return array


def _times(name, values, minimum=2, strict=True):
    array = _samples(name, values, minimum)
    step = np.diff(array)
    ordered = np.all(step > 0) if strict else (np.all(step >= 0) and array[-1] > array[0])
    if not ordered:
        raise WaveformError(f"{name}: times are not increasing")
    return array


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name}: not a number ({value!r})") from None
    if not (math.isfinite(number) and number > 0):
        raise WaveformError(f"{name}: must be finite and positive, got {number}")
    return number


def _count(name, value, minimum):
    try:
        whole = not isinstance(value, bool) and int(value) == value
    except (TypeError, ValueError):
        whole = False
    if not whole or value < minimum:
        raise WaveformError(f"{name}: must be a whole number of at least {minimum}, got {value!r}")
    return int(value)


def _trapezoid(time, value):
    return np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time))


def _last_cycles(ref_edges, cycles):
    ref_edges = _times("reference edges", ref_edges)
    cycles = _count("cycles", cycles, 1)
    if ref_edges.size < cycles + 1:
        raise WaveformError(f"reference edges: {ref_edges.size} edges, need {cycles + 1} for {cycles} cycles")
    return ref_edges[-(cycles + 1):]


# ----------------------------------------------------------------------------
# Frequency and phase
# ----------------------------------------------------------------------------

def frequency_from_crossings(times):
    """Mean frequency in Hz from rising crossing times, by the least-squares period."""
    t = _times("crossing times", times)
    k = np.arange(t.size, dtype=float)

    period = np.sum((k - k.mean()) * (t - t.mean())) / np.sum((k - k.mean()) ** 2)
    return 1.0 / period


def freq_error_ppm(vco_crossings, ref_edges, ratio=16, cycles=40):
    """Signed VCO frequency error in ppm against ratio times the reference, over the last cycles."""
    window = _last_cycles(ref_edges, cycles)
    ratio = _positive("ratio", ratio)
    vco_crossings = _times("VCO crossings", vco_crossings)

    inside = vco_crossings[(vco_crossings >= window[0]) & (vco_crossings <= window[-1])]
    if inside.size < 2:
        raise WaveformError(f"VCO crossings: {inside.size} inside the last {cycles} reference cycles")
    f_ref = frequency_from_crossings(window)
    f_vco = frequency_from_crossings(inside)

    # Refuse a record that stops short of either end of the window, because the
    # slope of a truncated run still looks like a plausible frequency.
    gap = max(inside[0] - window[0], window[-1] - inside[-1])
    if gap > 2.0 / f_vco:
        raise WaveformError(f"VCO crossings: a {gap * 1e12:.1f} ps gap at an end of the reference window")

    return (f_vco / (ratio * f_ref) - 1.0) * 1e6


def phase_offsets(vco_crossings, ref_edges):
    """Signed time in s from each reference edge to its nearest VCO rising crossing."""
    vco_crossings = _times("VCO crossings", vco_crossings)
    ref_edges = _times("reference edges", ref_edges, minimum=1)
    outside = (ref_edges < vco_crossings[0]) | (ref_edges > vco_crossings[-1])
    if np.any(outside):
        raise WaveformError(f"reference edges: {np.count_nonzero(outside)} outside the span of the VCO crossings")

    after = np.searchsorted(vco_crossings, ref_edges, side="left")
    before = np.maximum(after - 1, 0)
    late = vco_crossings[after] - ref_edges
    early = vco_crossings[before] - ref_edges

    # A tie goes to the later crossing, so the offset lies in (-T/2, T/2].
    return np.where(late <= -early, late, early)


def phase_drift_ps(vco_crossings, ref_edges, cycles=40, group=10):
    """Signed change in ps of the mean edge-to-crossing offset, last group minus first group."""
    window = _last_cycles(ref_edges, cycles)
    group = _count("group", group, 1)
    if 2 * group > window.size:
        raise WaveformError(f"group: two groups of {group} do not fit in {window.size} reference edges")
    vco_crossings = _times("VCO crossings", vco_crossings)

    # Unwrap by the VCO period so that an offset passing T/2 reads as drift, not a jump of one cycle.
    inside = vco_crossings[(vco_crossings >= window[0]) & (vco_crossings <= window[-1])]
    t_vco = 1.0 / frequency_from_crossings(inside)
    offsets = np.unwrap(phase_offsets(vco_crossings, window), period=t_vco)

    first = offsets[:group].mean()
    last = offsets[-group:].mean()
    return (last - first) * 1e12


def settled_from(offsets, tolerance, tail=10):
    """Index of the first offset from which every later one lies within tolerance of the mean of the last tail."""
    offsets = _samples("offsets", offsets, minimum=1)
    tolerance = _positive("tolerance", tolerance)
    tail = _count("tail", tail, 1)
    if offsets.size < tail:
        raise WaveformError(f"offsets: {offsets.size} values, need at least {tail} for the final mean")

    final = offsets[-tail:].mean()
    outside = np.flatnonzero(np.abs(offsets - final) > tolerance)
    return int(outside[-1] + 1) if outside.size else 0


def settled_level(levels):
    """Final value of an exponential settling, from three of its means equally spaced in time.

    This is Aitken's extrapolation. Where the means do not shrink geometrically towards a limit
    (a ratio outside 0 to 0.9), the last mean stands.
    """
    first, second, third = _samples("levels", levels, minimum=3)[-3:]
    early, late = second - first, third - second
    if early == 0 or not 0 < late / early < 0.9:
        return float(third)
    return float(third - late ** 2 / (late - early))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def _whole_periods(name, start, stop, f_ref, minimum=2):
    periods = math.floor((stop - start) * f_ref + 1e-9)
    if periods < minimum:
        raise WaveformError(f"{name}: spans {(stop - start) * f_ref:.2f} reference periods, need {minimum}")
    return periods / f_ref


def _sideband_dbc(phi_peak):
    return 20.0 * math.log10(phi_peak / 2.0)


def ref_spur_dbc_from_crossings(vco_crossings, f_ref):
    """Single-sideband reference spur in dBc from the phase modulation of the VCO crossings."""
    t = _times("VCO crossings", vco_crossings, minimum=3)
    f_ref = _positive("f_ref", f_ref)

    length = _whole_periods("VCO crossings", t[0], t[-1], f_ref)
    count = round(length * frequency_from_crossings(t))
    if count < 4 * length * f_ref:
        raise WaveformError(f"VCO crossings: {count} over {length * f_ref:.0f} reference periods, too few to resolve f_ref")
    t = t[-count:]

    k = np.arange(t.size, dtype=float)
    period, intercept = np.polyfit(k, t, 1)
    residual = t - (intercept + period * k)
    phi = 2.0 * np.pi * residual / period

    phi_peak = abs(2.0 / t.size * np.sum(phi * np.exp(-2j * np.pi * f_ref * t)))
    return _sideband_dbc(phi_peak)


def ref_spur_dbc_last_cycles(vco_crossings, ref_edges, cycles=10):
    """Reference spur in dBc from the VCO crossings over the last cycles of the reference edges.

    The crossings taken reach one past each end of the window, so that the spur is read over
    exactly that many whole reference periods.
    """
    window = _last_cycles(ref_edges, cycles)
    t = _times("VCO crossings", vco_crossings)
    if t[0] > window[0] or t[-1] < window[-1]:
        raise WaveformError("VCO crossings: the record does not cover the last reference cycles")
    first = np.searchsorted(t, window[0], side="right") - 1
    last = np.searchsorted(t, window[-1], side="left")
    return ref_spur_dbc_from_crossings(t[first:last + 1], frequency_from_crossings(window))


def excursion(offsets, cycles=10):
    """Largest distance of the offsets at the last cycles + 1 edges from their mean, in their unit."""
    offsets = _samples("offsets", offsets, minimum=2)
    cycles = _count("cycles", cycles, 1)
    if offsets.size < cycles + 1:
        raise WaveformError(f"offsets: {offsets.size} values, need {cycles + 1} for {cycles} cycles")

    held = offsets[-(cycles + 1):]
    return float(np.max(np.abs(held - held.mean())))


def ref_spur_dbc_from_ripple(vctrl_time, vctrl, kvco_hz_per_v, f_ref):
    """Single-sideband reference spur in dBc from the VCTRL ripple times the VCO gain."""
    time = _times("VCTRL time", vctrl_time, minimum=3, strict=False)
    value = _samples("VCTRL", vctrl, minimum=3)
    if value.shape != time.shape:
        raise WaveformError(f"VCTRL: {value.size} values for {time.size} times")
    kvco = _positive("|kvco_hz_per_v|", abs(float(kvco_hz_per_v)))
    f_ref = _positive("f_ref", f_ref)

    start = time[-1] - _whole_periods("VCTRL", time[0], time[-1], f_ref)
    kept = time > start
    t = np.concatenate(([start], time[kept]))
    v = np.concatenate(([np.interp(start, time, value)], value[kept]))

    # Take out the settling ramp first, because a millivolt of drift over the
    # window leaks into the f_ref component at the -60 dBc level.
    weight = np.zeros_like(t)
    weight[1:] += 0.5 * np.diff(t)
    weight[:-1] += 0.5 * np.diff(t)
    slope, offset = np.polyfit(t - t[0], v, 1, w=np.sqrt(weight))
    ripple = v - (offset + slope * (t - t[0]))

    length = t[-1] - t[0]
    dv = abs(2.0 / length * _trapezoid(t, ripple * np.exp(-2j * np.pi * f_ref * t)))
    df = kvco * dv
    phi_peak = df / f_ref
    return _sideband_dbc(phi_peak)


# ----------------------------------------------------------------------------
# Duty cycle and power
# ----------------------------------------------------------------------------

def duty_cycle(time, value, level):
    """High time over period in percent, over the whole cycles between the first and last rise."""
    time = _times("time", time, strict=False)
    value = _samples("value", value, minimum=2)
    if value.shape != time.shape:
        raise WaveformError(f"value: {value.size} samples for {time.size} times")
    level = float(level)

    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise WaveformError(f"duty cycle: {rises.size} rising crossings of {level} V, need two for a whole cycle")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or np.any(falls > rises[1:]):
        raise WaveformError("duty cycle: rising and falling crossings do not alternate")

    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (rises[-1] - rises[0])


def mean_power_mw(time, current, vdd, start, stop):
    """Supply power in mW over [start, stop] from a source's branch current as ngspice reports it."""
    vdd = _positive("vdd", vdd)

    # ngspice reports a source's branch current as negative while it delivers power.
    return vdd * -window_mean(time, current, start, stop) * 1e3


def window_mean(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop]."""
    time = _times("time", time, strict=False)
    value = _samples("value", value, minimum=2)
    if value.shape != time.shape:
        raise WaveformError(f"value: {value.size} samples for {time.size} times")
    start, stop = float(start), float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"window [{start}, {stop}] is not inside the data [{time[0]}, {time[-1]}]")

    kept = (time > start) & (time < stop)
    t = np.concatenate(([start], time[kept], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[kept], [np.interp(stop, time, value)]))
    return float(_trapezoid(t, v) / (stop - start))


# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------

def worst(values, how):
    """The worst of values: how is magnitude (signed value of largest size), min or max."""
    values = _samples("values", values, minimum=1)
    if how == "magnitude":
        return float(values[np.argmax(np.abs(values))])
    if how == "min":
        return float(values.min())
    if how == "max":
        return float(values.max())
    raise WaveformError(f"how is magnitude, min or max, not {how!r}")
