# ============================================================================
# deadzone.py  helper dead zone and lock offset from the dz bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, crossings, read_wrdata

T_VCO_PS = 312.5
WAVE_FILE = "dz_wave.txt"
WAVE_NAMES = ["vdd", "strb", "vdiff", "refp", "div", "upd", "dnd", "flag", "cnt"]

# Pulses narrower than this are runts near the threshold and bend the fit.
MIN_FIT_WIDTH_PS = 15.0
MAX_FIT_WIDTH_PS = 250.0


class DeadZoneError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Per-cycle table
# ----------------------------------------------------------------------------

def wrap(value_ps, period_ps=T_VCO_PS):
    """value reduced to (-period/2, period/2]."""
    reduced = value_ps - period_ps * np.floor(value_ps / period_ps + 0.5)
    return np.where(reduced <= -period_ps / 2, reduced + period_ps, reduced)


def pulse_width(time, value, level, start, stop):
    """Time that value spends above level between start and stop, from interpolated crossings."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside]
    if t.size < 2:
        raise DeadZoneError(f"no samples between {start:.4g} s and {stop:.4g} s")
    above = v > level
    change = np.flatnonzero(above[:-1] != above[1:])
    edges = t[change] + (level - v[change]) * (t[change + 1] - t[change]) / (v[change + 1] - v[change])
    bounds = np.concatenate(([t[0]], edges, [t[-1]]))
    high = above[np.concatenate(([0], change + 1))]
    return float(np.sum(np.diff(bounds)[high]))


def cycle_table(wave, skip=2):
    """Slide of the VCO phase against the hold instant, and UPD and DND widths, one row a cycle (ps).

    The hold instant is the falling edge of STRB. The phase is the VCO's rising differential zero
    crossing nearest that instant, unwrapped over the sweep.
    """
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    holds = crossings(time, wave["strb"], half, "fall")
    zeros = crossings(time, wave["vdiff"], 0.0, "rise")
    if holds.size < skip + 3 or zeros.size < 16:
        raise DeadZoneError(f"{holds.size} strobe edges and {zeros.size} VCO crossings are too few for a sweep")
    holds = holds[skip:]
    period = np.median(np.diff(holds))
    holds = holds[(holds - period / 2 > time[0]) & (holds + period / 2 < time[-1])]

    phase, up, down = [], [], []
    for hold in holds:
        nearest = zeros[np.argmin(np.abs(zeros - hold))]
        phase.append((nearest - hold) * 1e12)
        up.append(pulse_width(time, wave["upd"], half, hold - period / 2, hold + period / 2) * 1e12)
        down.append(pulse_width(time, wave["dnd"], half, hold - period / 2, hold + period / 2) * 1e12)
    phase = np.unwrap(np.array(phase) * 2 * np.pi / T_VCO_PS) * T_VCO_PS / (2 * np.pi)
    return phase, np.array(up), np.array(down)


# ----------------------------------------------------------------------------
# Dead zone
# ----------------------------------------------------------------------------

def edge_of_pulses(slide, width, name):
    """Slide at which a side's pulse width, fitted as a line, reaches zero."""
    chosen = (width > MIN_FIT_WIDTH_PS) & (width < MAX_FIT_WIDTH_PS)
    if np.count_nonzero(chosen) < 3:
        raise DeadZoneError(f"{name}: {np.count_nonzero(chosen)} cycles with a pulse to fit, 3 needed")
    slope, intercept = np.polyfit(slide[chosen], width[chosen], 1)
    if not 0.5 < abs(slope) < 2.0:
        raise DeadZoneError(f"{name}: pulse width moves {slope:.2f} ps per ps of phase, not about 1")
    return -intercept / slope, slope


def dead_zone(slide, up, down):
    """Half-width D and centre of the no-pulse window, in the slide's unit (ps).

    UPD must widen as the slide grows (REFP leading) and DND must widen as it falls.
    """
    slide, up, down = (np.asarray(x, dtype=float) for x in (slide, up, down))
    if not (slide.shape == up.shape == down.shape) or slide.size < 8:
        raise DeadZoneError("slide, UPD and DND need equal lengths of 8 cycles or more")
    if not np.all(np.isfinite(slide) & np.isfinite(up) & np.isfinite(down)):
        raise DeadZoneError("slide, UPD and DND must be finite")
    up_edge, up_slope = edge_of_pulses(slide, up, "UPD")
    down_edge, down_slope = edge_of_pulses(slide, down, "DND")
    if up_slope < 0 or down_slope > 0:
        raise DeadZoneError("UPD must widen with the slide and DND narrow with it; a pulse is swapped")
    if up_edge <= down_edge:
        raise DeadZoneError(f"UPD starts at {up_edge:.1f} ps, before DND stops at {down_edge:.1f} ps")
    return (up_edge - down_edge) / 2, (up_edge + down_edge) / 2


def narrowest_pulse(up, down):
    """Narrowest UPD or DND pulse of the sweep (ps), the shortest that the PFD lets through."""
    widths = np.concatenate((np.asarray(up, dtype=float), np.asarray(down, dtype=float)))
    passed = widths[widths > 0]
    if passed.size == 0:
        raise DeadZoneError("no UPD or DND pulse in the sweep")
    return float(passed.min())


def lock_offset(centre_ps):
    """Helper's phase error at the sampler's lock point nearest the window centre."""
    return float(wrap(-centre_ps))


def idle_margin(dead_zone_ps, offset_ps):
    return min(dead_zone_ps - abs(offset_ps), T_VCO_PS / 2 - dead_zone_ps - abs(offset_ps))


# ----------------------------------------------------------------------------
# Bench post
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DeadZoneError("SIGNOFF_DIR is not set")
    wave = read_wrdata(Path(folder) / WAVE_FILE, WAVE_NAMES)
    slide, up, down = cycle_table(wave)
    half_width, centre = dead_zone(slide, up, down)
    offset = lock_offset(centre)
    print(f"dead_zone_ps = {half_width:.2f}")
    print(f"offset_ps = {offset:.2f}")
    print(f"idle_margin_ps = {idle_margin(half_width, offset):.2f}")
    print(f"min_pulse_ps = {narrowest_pulse(up, down):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (DeadZoneError, WaveformError) as error:
        print(f"deadzone: {error}", file=sys.stderr)
        sys.exit(1)
