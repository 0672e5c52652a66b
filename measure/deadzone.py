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
WAVE_NAMES = ["vdd", "strb", "vdiff", "refp", "div", "upd", "dnd", "vco_n", "vcod", "refd", "ihelper"]

# A cycle in which helper_cp moves less charge than this into or out of VCTRL is quiet.
CHARGE_EDGE = 4e-15
# Widest slide between the quiet and the charged cycle that bracket an edge. The deck halves each
# bracket of helper error to under 6 ps, and the slide moves against the helper error by a few ps
# from cycle to cycle.
MAX_BRACKET_PS = 12.0
MIN_CYCLES = 8
# The slide and the helper error move together, apart from the VCO's drift against DIV, which was
# under 10 ps over a sweep at slow. A slide unwrapped across a slipped VCO period moves 312.5 ps off.
MAX_AXIS_SPREAD_PS = 60.0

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


def sweep_holds(wave, skip=2, start=None):
    """Hold instants of the sweep's cycles (s), the reference period (s) and the VCO's rising
    differential zero crossings (s).

    The hold instant is the falling edge of STRB. Holds before start are dropped, then skip more,
    then those whose window of a period centred on the hold leaves the waveform.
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
    return holds, period, zeros


def cycle_table(wave, skip=2, start=None, launch=False):
    """Slide of the VCO phase against the hold instant, and UPD and DND widths, one row a cycle (ps).

    The phase is the VCO's rising differential zero crossing nearest the hold instant (see
    sweep_holds), unwrapped over the sweep. With launch set, each row's phase is taken at the VCO
    edge that launched that cycle's DIV edge instead (see launch_shift).
    """
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    holds, period, zeros = sweep_holds(wave, skip, start)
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


def integral(time, value, start, stop):
    """Integral of value from start to stop, by the trapezoid rule on the samples with the ends
    interpolated."""
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise DeadZoneError(f"no samples between {start:.4g} s and {stop:.4g} s")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t))


def cycle_charge(wave, skip=2, start=None):
    """Charge that the helper pump moves into VCTRL in each cycle's window of cycle_table, a
    reference period centred on the hold (C), positive for UP."""
    holds, period, _ = sweep_holds(wave, skip, start)
    return np.array([integral(wave["time"], wave["ihelper"], hold - period / 2, hold + period / 2)
                     for hold in holds])


def helper_error(wave, skip=2, start=None):
    """DIV's rising edge less the rising edge of pfd_dz's REFD in each cycle of cycle_table (ps).

    Both are read at VDD/2. The REFD edge is the one in the cycle's window, and the DIV edge the one
    nearest it.
    """
    time = wave["time"]
    half = float(np.median(wave["vdd"])) / 2
    holds, period, _ = sweep_holds(wave, skip, start)
    refd = crossings(time, wave["refd"], half, "rise")
    div = crossings(time, wave["div"], half, "rise")
    if not div.size:
        raise DeadZoneError("no DIV edge in the sweep")
    error = []
    for hold in holds:
        inside = refd[(refd > hold - period / 2) & (refd <= hold + period / 2)]
        if inside.size != 1:
            raise DeadZoneError(f"{inside.size} REFD edges in the cycle held at {hold * 1e9:.3f} ns, 1 needed")
        error.append((div[np.argmin(np.abs(div - inside[0]))] - inside[0]) * 1e12)
    return np.array(error)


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
# PFD pulse fit
# ----------------------------------------------------------------------------

# The dz bench no longer reads its dead zone from this fit. The model bench reads it on its own sweeps
# of pfd_dz (benches/model_bench.py, helper_gate and the flag fixture).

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
    """Narrowest UPD or DND pulse of the sweep (ps). The dz bench steps coarsely past the PFD's own
    edges, so there it is an upper bound on the least pulse that the PFD lets through."""
    widths = np.concatenate((np.asarray(up, dtype=float), np.asarray(down, dtype=float)))
    passed = widths[widths > 0]
    if passed.size == 0:
        raise DeadZoneError("no UPD or DND pulse in the sweep")
    return float(passed.min())


# ----------------------------------------------------------------------------
# Charge window
# ----------------------------------------------------------------------------

def edge_share(quiet_charge, charged_charge):
    """Share of the way from a quiet cycle to the charged cycle next to it at which |charge| reaches
    CHARGE_EDGE, by linear interpolation in |charge|."""
    low, high = abs(quiet_charge), abs(charged_charge)
    if not low < CHARGE_EDGE <= high:
        raise DeadZoneError(f"charges of {low * 1e15:.2f} and {high * 1e15:.2f} fC do not bracket "
                            f"{CHARGE_EDGE * 1e15:.0f} fC")
    return (CHARGE_EDGE - low) / (high - low)


def charge_window(slide, charge, error):
    """Edges of the window in which the helper pump moves no charge, on the slide axis and in helper
    error (ps).

    slide is the cycle's phase (ps), charge the charge into VCTRL (C, positive for UP) and error the
    helper's error (ps), one value a cycle in any order. Sorted by slide, the DND side's charged
    cycles must all lie below the UP side's, with quiet cycles between. Each edge lies between the
    innermost charged cycle of its side and the quiet cycle next to it, where |charge| crosses
    CHARGE_EDGE. Returns a dict of down_edge, up_edge, half_width, centre, down_error, up_error,
    down_bracket and up_bracket.
    """
    slide, charge, error = (np.asarray(x, dtype=float) for x in (slide, charge, error))
    if not (slide.ndim == 1 and slide.shape == charge.shape == error.shape):
        raise DeadZoneError("slide, charge and error need equal lengths")
    if slide.size < MIN_CYCLES:
        raise DeadZoneError(f"{slide.size} cycles in the sweep, {MIN_CYCLES} needed")
    if not np.all(np.isfinite(slide) & np.isfinite(charge) & np.isfinite(error)):
        raise DeadZoneError("slide, charge and error must be finite")
    order = np.argsort(slide, kind="stable")
    slide, charge, error = slide[order], charge[order], error[order]
    if np.any(np.diff(slide) <= 0):
        raise DeadZoneError("two cycles share one slide")
    up = np.flatnonzero(charge >= CHARGE_EDGE)
    down = np.flatnonzero(charge <= -CHARGE_EDGE)
    if up.size + down.size == slide.size:
        raise DeadZoneError("no quiet cycle in the sweep")
    if not down.size:
        raise DeadZoneError("no cycle with DND charge in the sweep")
    if not up.size:
        raise DeadZoneError("no cycle with UP charge in the sweep")
    inner_down, inner_up = down[-1], up[0]
    if inner_down > inner_up:
        raise DeadZoneError(f"charge of the wrong sign: DND charge at {slide[inner_down]:.1f} ps of slide, "
                            f"above UP charge at {slide[inner_up]:.1f} ps")
    if inner_up - inner_down < 2:
        raise DeadZoneError(f"no quiet cycle between the DND charge at {slide[inner_down]:.1f} ps and the "
                            f"UP charge at {slide[inner_up]:.1f} ps")
    window = {}
    for side, charged, quiet in (("down", inner_down, inner_down + 1), ("up", inner_up, inner_up - 1)):
        bracket = abs(slide[charged] - slide[quiet])
        if bracket > MAX_BRACKET_PS:
            raise DeadZoneError(f"the {side.upper()} edge lies between cycles {bracket:.1f} ps apart, "
                                f"more than {MAX_BRACKET_PS:.0f} ps")
        share = edge_share(charge[quiet], charge[charged])
        window[f"{side}_edge"] = float(slide[quiet] + share * (slide[charged] - slide[quiet]))
        window[f"{side}_error"] = float(error[quiet] + share * (error[charged] - error[quiet]))
        window[f"{side}_bracket"] = float(bracket)
    window["half_width"] = (window["up_edge"] - window["down_edge"]) / 2
    window["centre"] = (window["up_edge"] + window["down_edge"]) / 2
    return window


def first_pulses(slide, up, down):
    """Slide of the innermost cycle with a UPD pulse and of the innermost with a DND pulse (ps):
    the least slide with a UPD pulse and the greatest with a DND pulse."""
    slide, up, down = (np.asarray(x, dtype=float) for x in (slide, up, down))
    if not (slide.shape == up.shape == down.shape):
        raise DeadZoneError("slide, UPD and DND need equal lengths")
    if not np.any(up > 0):
        raise DeadZoneError("no UPD pulse in the sweep")
    if not np.any(down > 0):
        raise DeadZoneError("no DND pulse in the sweep")
    first_up, first_down = float(slide[up > 0].min()), float(slide[down > 0].max())
    if first_down >= first_up:
        raise DeadZoneError(f"a DND pulse at {first_down:.1f} ps of slide lies above the UPD pulse at "
                            f"{first_up:.1f} ps")
    return first_up, first_down


def axis_spread(slide, error):
    """Range over the sweep of the slide less the helper error (ps)."""
    spread = float(np.ptp(np.asarray(slide, dtype=float) - np.asarray(error, dtype=float)))
    if not spread <= MAX_AXIS_SPREAD_PS:
        raise DeadZoneError(f"the slide and the helper error moved {spread:.1f} ps apart over the sweep, more "
                            f"than {MAX_AXIS_SPREAD_PS:.0f} ps: the slide's unwrap slipped a VCO period")
    return spread


def lock_error(error, held):
    """Helper's error where the hold meets the VCO's rising crossing, which is where the sampler
    locks (ps).

    error is each cycle's helper error and held its VCO phase at the hold (cycle_table without
    launch). The two move together, so each cycle gives error less held, taken within half a VCO
    period of the first cycle's; the median of those is returned, within half a period of zero.
    """
    error, held = np.asarray(error, dtype=float), np.asarray(held, dtype=float)
    if not (error.ndim == 1 and error.shape == held.shape and error.size):
        raise DeadZoneError("helper errors and hold phases need equal lengths of one or more")
    if not np.all(np.isfinite(error) & np.isfinite(held)):
        raise DeadZoneError("helper errors and hold phases must be finite")
    lag = error - held
    lag = lag[0] + wrap(lag - lag[0])
    spread = float(np.ptp(lag))
    if not spread <= MAX_AXIS_SPREAD_PS:
        raise DeadZoneError(f"the helper's error less the hold's phase moved {spread:.1f} ps over the sweep, "
                            f"more than {MAX_AXIS_SPREAD_PS:.0f} ps")
    return float(wrap(np.median(lag)))


def lock_turns(centre_ps):
    """Whole VCO periods (ps) to take from the slide axis so that the window centre lies within half a
    period of the sampler's lock point."""
    return float(centre_ps - wrap(centre_ps))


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
    start = plan["sweep_start"]
    slide, up, down = cycle_table(wave, skip=1, start=start, launch=True)
    held, _, _ = cycle_table(wave, skip=1, start=start)
    charge = cycle_charge(wave, skip=1, start=start)
    error = helper_error(wave, skip=1, start=start)
    if not slide.size == charge.size == error.size:
        raise DeadZoneError(f"{slide.size} phases, {charge.size} charges and {error.size} errors in the sweep")
    try:
        spread = axis_spread(slide, error)
        window = charge_window(slide, charge, error)
    except DeadZoneError:
        print_cycles(slide, error, up, down, charge)
        raise
    turns = lock_turns(window["centre"])
    print_cycles(slide - turns, error, up, down, charge)
    first_up, first_down = first_pulses(slide, up, down)
    half_width = window["half_width"]
    offset = lock_offset(window["centre"])
    locked = lock_error(error, held)
    figures = {
        "launch_shift_ps": float(np.median(slide - held)),
        "sweep_cycles": slide.size,
        "axis_spread_ps": spread,
        "dead_zone_ps": half_width,
        "window_centre_ps": window["centre"] - turns,
        "window_up_edge_ps": window["up_edge"] - turns,
        "window_down_edge_ps": window["down_edge"] - turns,
        "edge_bracket_ps": max(window["up_bracket"], window["down_bracket"]),
        "offset_ps": offset,
        "idle_margin_ps": idle_margin(half_width, offset),
        "helper_error_up_edge_ps": window["up_error"],
        "helper_error_down_edge_ps": window["down_error"],
        "lock_error_ps": locked,
        "lock_up_edge_ps": window["up_error"] - locked,
        "lock_down_edge_ps": window["down_error"] - locked,
        "first_up_pulse_ps": first_up - turns,
        "first_down_pulse_ps": first_down - turns,
        "min_pulse_ps": narrowest_pulse(up, down),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise DeadZoneError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")


def print_cycles(slide, error, up, down, charge):
    """The sweep's cycles in time order, to stderr (the post's log), for review."""
    print("cycle   slide_ps   error_ps     upd_ps     dnd_ps  charge_fC", file=sys.stderr)
    for index, row in enumerate(zip(slide, error, up, down, charge * 1e15)):
        print(f"{index:5d} " + " ".join(f"{value:10.2f}" for value in row), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (DeadZoneError, WaveformError) as error:
        print(f"deadzone: {error}", file=sys.stderr)
        sys.exit(1)
