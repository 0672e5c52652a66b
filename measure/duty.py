# ============================================================================
# duty.py  clock mean and comparator level for the duty trim
# ============================================================================

import numpy as np

from measure.measure import _samples, _times
from measure.waveform import WaveformError, crossings


def _pair(time, value):
    time = _times("time", time, strict=False)
    value = _samples("value", value, minimum=2)
    if value.shape != time.shape:
        raise WaveformError(f"value: {value.size} samples for {time.size} times")
    return time, value


# ----------------------------------------------------------------------------
# Mean over whole cycles
# ----------------------------------------------------------------------------

def cycle_mean(time, value, level):
    """Mean of value between its first and last rise through level."""
    time, value = _pair(time, value)
    rises = crossings(time, value, float(level), "rise")
    if rises.size < 2:
        raise WaveformError(f"cycle mean: {rises.size} rising crossings of {level} V, need two for a whole cycle")
    start, stop = rises[0], rises[-1]

    kept = (time > start) & (time < stop)
    t = np.concatenate(([start], time[kept], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[kept], [np.interp(stop, time, value)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


# ----------------------------------------------------------------------------
# Comparator output
# ----------------------------------------------------------------------------

def logic_level(time, value, vdd, at):
    """True or False for a node read at one instant; a level between 20 and 80 % of vdd fails."""
    time, value = _pair(time, value)
    if not (time[0] <= at <= time[-1]):
        raise WaveformError(f"read time {at} is outside the data [{time[0]}, {time[-1]}]")
    if not vdd > 0:
        raise WaveformError(f"vdd must be positive, got {vdd}")
    volts = float(np.interp(at, time, value))
    if 0.2 * vdd < volts < 0.8 * vdd:
        raise WaveformError(f"undecided level {volts:.3f} V of {vdd} V at {at}")
    return volts >= 0.8 * vdd
