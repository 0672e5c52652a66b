# ============================================================================
# waveform.py  waveform files and threshold crossings
# ============================================================================

import warnings
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as {name: array}, with the time first as 'time'.

    wrdata writes a (time, value) pair for every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    # loadtxt only warns on a file without data, and the row check below reports it.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: {table.shape[1]} columns for {len(names)} vectors, {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: nan or inf in the data")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], columns["time"]):
            raise WaveformError(f"{path}: the time column of {name} differs from the first")
        columns[name] = table[:, 2 * index + 1]
    if not np.all(np.diff(columns["time"]) >= 0):
        raise WaveformError(f"{path}: time is not monotonic")
    return columns


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated. direction is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("crossings need equal time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("crossings need finite samples")
    below = value < 0
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])
    chosen = {"rise": rising, "fall": falling, "both": np.union1d(rising, falling)}.get(direction)
    if chosen is None:
        raise WaveformError(f"direction is rise, fall or both, not {direction!r}")
    left, right = value[chosen], value[chosen + 1]
    share = np.where(right != left, -left / np.where(right != left, right - left, 1.0), 0.0)
    return time[chosen] + share * (time[chosen + 1] - time[chosen])


def within(times, start, stop):
    times = np.asarray(times, dtype=float)
    return times[(times >= start) & (times <= stop)]
