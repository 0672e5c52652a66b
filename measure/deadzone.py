# ============================================================================
# deadzone.py  helper dead zone and lock offset from the dz bench
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, crossings, read_wrdata

T_VCO_PS  = 312.5
F_TARGET  = 3.2e9
BAND_STEP = 32e6
WAVE_FILE = "dz_wave.txt"
PLAN_FILE = "dz_plan.txt"
WAVE_NAMES = ["vdd", "strb", "vdiff", "refp", "div", "upd", "dnd", "vco_n", "vcod"]

# Driven by the VCO core, pulses up to about 100 ps wide shrink faster than the phase, and runts
# of 30 to 35 ps appear under mismatch. Fitted from 15 ps, repeated runs at slow differed by
# 11 ps in the offset. Pulses stay on a line up to several hundred ps.
MIN_FIT_WIDTH_PS = 80.0
MAX_FIT_WIDTH_PS = 300.0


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


def cycle_table(wave, skip=2, start=None, launch=False):
    """Slide of the VCO phase against the hold instant, and UPD and DND widths, one row a cycle (ps).

    The hold instant is the falling edge of STRB. The phase is the VCO's rising differential zero
    crossing nearest that instant, unwrapped over the sweep. Holds before start are dropped, then
    skip more. With launch set, each row's phase is taken at the VCO edge that launched that
    cycle's DIV edge instead (see launch_shift).
    """
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    holds = crossings(time, wave["strb"], half, "fall")
    if start is not None:
        holds = holds[holds > start]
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
    if launch:
        phase = phase + launch_shift(wave, holds, zeros, period)
    return phase, np.array(up), np.array(down)


def launch_shift(wave, holds, zeros, period):
    """Phase of each cycle's launching VCO edge less the phase at its hold (ps).

    The PFD compares REFP with a DIV edge launched m VCO periods away from the crossing nearest the
    hold. While the VCO slides by s a reference period, that edge sits m s / 16 further along than
    the hold's crossing, so it is the edge whose phase the PFD sees. The launching edge is found
    back through the retimer's VCOD edge and div_buf, each under a VCO period.
    """
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    refp = crossings(time, wave["refp"], half, "rise")
    div = crossings(time, wave["div"], half, "rise")
    vcod = crossings(time, wave["vcod"], half, "rise")
    if refp.size < holds.size or div.size < 2 or vcod.size < 16:
        raise DeadZoneError(f"{refp.size} REFP, {div.size} DIV and {vcod.size} VCOD edges are too few")
    shift = []
    for hold in holds:
        after = refp[refp > hold - period / 2]
        if not after.size:
            raise DeadZoneError(f"no REFP edge after the hold at {hold * 1e9:.3f} ns")
        edge = div[np.argmin(np.abs(div - after[0]))]
        clock = vcod[vcod < edge]
        if not clock.size:
            raise DeadZoneError(f"no VCOD edge before the DIV edge at {edge * 1e9:.3f} ns")
        source = zeros[zeros < clock[-1]]
        if not source.size:
            raise DeadZoneError(f"no VCO crossing before the VCOD edge at {clock[-1] * 1e9:.3f} ns")
        nearest = zeros[np.argmin(np.abs(zeros - hold))]
        vco_period = float(np.median(np.diff(zeros[(zeros > hold - period / 2) & (zeros < hold + period / 2)])))
        periods = np.rint((source[-1] - nearest) / vco_period)
        shift.append((source[-1] - nearest - periods * period / 16) * 1e12)
    return np.array(shift)


def divider_delay(wave):
    """Mean delay from the VCO crossing that launches a DIV edge to that edge (ps)."""
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    div = crossings(time, wave["div"], half, "rise")
    vcod = crossings(time, wave["vcod"], half, "rise")
    zeros = crossings(time, wave["vdiff"], 0.0, "rise")
    delays = []
    for edge in div:
        clock = vcod[vcod < edge]
        source = zeros[zeros < clock[-1]] if clock.size else zeros[:0]
        if source.size:
            delays.append(edge - source[-1])
    if not delays:
        raise DeadZoneError("no DIV edge with its VCOD and VCO edges before it")
    return float(np.mean(delays)) * 1e12


def tank_levels(wave, start):
    """Peak differential swing, VCO_N mean and VCO_N amplitude after start (V), and the VCO frequency (Hz).

    The swing is the median over VCO periods of each period's largest differential voltage.
    """
    time = wave["time"]
    zeros = crossings(time, wave["vdiff"], 0.0, "rise")
    zeros = zeros[zeros > start]
    if zeros.size < 32:
        raise DeadZoneError(f"{zeros.size} VCO crossings after the sweep start are too few")
    peaks, highs, lows = [], [], []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = (time >= left) & (time < right)
        if np.count_nonzero(inside) < 8:
            raise DeadZoneError(f"a VCO period at {left * 1e9:.3f} ns holds too few samples")
        peaks.append(wave["vdiff"][inside].max())
        highs.append(wave["vco_n"][inside].max())
        lows.append(wave["vco_n"][inside].min())
    inside = (time >= zeros[0]) & (time <= zeros[-1])
    mean = float(np.trapezoid(wave["vco_n"][inside], time[inside]) / (zeros[-1] - zeros[0]))
    frequency = (zeros.size - 1) / (zeros[-1] - zeros[0])
    return float(np.median(peaks)), mean, float(np.median(np.array(highs) - np.array(lows))) / 2, frequency


def read_plan(path):
    """Sweep start and reference period (s) that the deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise DeadZoneError(f"no sweep plan {path}")
    plan = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise DeadZoneError(f"{path}: unreadable line {line!r}")
        try:
            plan[words[0]] = float(words[1])
        except ValueError:
            raise DeadZoneError(f"{path}: unreadable value in {line!r}") from None
    for name in ("sweep_start", "reference_period"):
        if name not in plan or not np.isfinite(plan[name]):
            raise DeadZoneError(f"{path}: no {name}")
    return plan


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


def no_pulse_window(slide, up, down):
    """Inner and outer bounds of the half-width of the window in which neither side pulses (ps).

    The inner bound spans the cycles without a pulse between the last DND pulse and the first UPD
    pulse, and the outer bound reaches those two pulses. The fitted dead zone leaves out the
    narrowest pulse that the PFD passes, so the window in which the helper is quiet is wider.
    """
    slide, up, down = (np.asarray(x, dtype=float) for x in (slide, up, down))
    first_up = np.flatnonzero(up > 0)
    last_down = np.flatnonzero(down > 0)
    if not first_up.size or not last_down.size or first_up[0] - last_down[-1] < 2:
        raise DeadZoneError("no cycle without a pulse between the last DND and the first UPD pulse")
    upper, lower = first_up[0], last_down[-1]
    return (slide[upper - 1] - slide[lower + 1]) / 2, (slide[upper] - slide[lower]) / 2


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
    plan = read_plan(Path(folder) / PLAN_FILE)

    # Tank and divider
    swing, common, amplitude, frequency = tank_levels(wave, plan["sweep_start"])
    if abs(frequency - F_TARGET) > BAND_STEP:
        raise DeadZoneError(f"the VCO ran at {frequency / 1e9:.4f} GHz, more than a band step from "
                            f"{F_TARGET / 1e9:.1f} GHz")
    print(f"f_vco_ghz = {frequency / 1e9:.5f}")
    print(f"vco_swing_v = {swing:.4f}")
    print(f"vco_n_mean_v = {common:.4f}")
    print(f"vco_n_amplitude_v = {amplitude:.4f}")
    print(f"divider_delay_ps = {divider_delay(wave):.2f}")

    # Sweep
    slide, up, down = cycle_table(wave, skip=1, start=plan["sweep_start"], launch=True)
    held, _, _ = cycle_table(wave, skip=1, start=plan["sweep_start"])
    half_width, centre = dead_zone(slide, up, down)
    offset = lock_offset(centre)
    print(f"slide_ps = {float(np.median(np.diff(held))):.2f}")
    print(f"launch_shift_ps = {float(np.median(slide - held)):.2f}")
    print(f"sweep_cycles = {slide.size}")
    print(f"dead_zone_ps = {half_width:.2f}")
    print(f"offset_ps = {offset:.2f}")
    print(f"idle_margin_ps = {idle_margin(half_width, offset):.2f}")
    print(f"min_pulse_ps = {narrowest_pulse(up, down):.2f}")
    inner, outer = no_pulse_window(slide, up, down)
    print(f"quiet_inner_ps = {inner:.2f}")
    print(f"quiet_outer_ps = {outer:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (DeadZoneError, WaveformError) as error:
        print(f"deadzone: {error}", file=sys.stderr)
        sys.exit(1)
