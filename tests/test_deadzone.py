# ============================================================================
# test_deadzone.py  known answers for the dead-zone measurement
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import deadzone
from measure.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

def per_cycle(half_width, centre, start=-300.0, step=10.0, cycles=80):
    slide = start + step * np.arange(cycles)
    up = np.clip(slide - (centre + half_width), 0, None)
    down = np.clip((centre - half_width) - slide, 0, None)
    return slide, up, down


def waveform(half_width, centre, slide_ps=10.0, cycles=70, step=1e-12):
    """Strobe, sliding VCO and ideal UPD/DND pulses sampled as ngspice would write them."""
    vdd, t_ref = 1.8, 5e-9
    f_vco = 16 / (t_ref + slide_ps * 1e-12)
    time = np.arange(0, cycles * t_ref, step)
    cycle = np.floor(time / t_ref)
    hold = (cycle + 0.5) * t_ref
    strb = np.where((time > hold - 312.5e-12) & (time < hold), vdd, 0.0)
    first_zero = t_ref / 2 - 140e-12
    vdiff = np.sin(2 * np.pi * f_vco * (time - first_zero))
    zero = first_zero + np.arange(0, cycles * 17) / f_vco
    phase = np.array([(zero[np.argmin(abs(zero - h))] - h) * 1e12 for h in (np.arange(cycles) + 0.5) * t_ref])
    phase = np.unwrap(phase * 2 * np.pi / 312.5) * 312.5 / (2 * np.pi)
    error = phase - centre
    up_width = np.clip(error - half_width, 0, None)[cycle.astype(int)] * 1e-12
    down_width = np.clip(-error - half_width, 0, None)[cycle.astype(int)] * 1e-12
    upd = np.where((time > hold + 0.5e-9) & (time < hold + 0.5e-9 + up_width), vdd, 0.0)
    dnd = np.where((time > hold + 0.5e-9) & (time < hold + 0.5e-9 + down_width), vdd, 0.0)
    wave = {name: np.zeros_like(time) for name in deadzone.WAVE_NAMES}
    wave.update(time=time, vdd=np.full_like(time, vdd), strb=strb, vdiff=vdiff, upd=upd, dnd=dnd)
    return wave, phase


def edges(time, starts, width, vdd=1.8):
    """Square pulses of one width from each start, sampled on time."""
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = vdd
    return value


def divider_waves(wave, launch_periods, slide_ps=10.0, t_ref=5e-9):
    """REFP, VCOD and DIV of a divider whose DIV edge comes launch_periods VCO periods after the
    crossing nearest each hold."""
    time = wave["time"]
    f_vco = 16 / (t_ref + slide_ps * 1e-12)
    cycles = int(time[-1] / t_ref)
    first_zero = t_ref / 2 - 140e-12
    zeros = first_zero + np.arange(0, cycles * 17) / f_vco
    holds = (np.arange(cycles) + 0.5) * t_ref
    nearest = np.array([zeros[np.argmin(abs(zeros - hold))] for hold in holds])
    launch = nearest + launch_periods / f_vco
    wave = dict(wave)
    wave["refp"] = edges(time, holds + 10e-12, 1e-9)
    wave["vcod"] = edges(time, zeros + 60e-12, 150e-12)
    wave["div"] = edges(time, launch + 150e-12, 1e-9)
    return wave


def helper_waves(wave, phase, charge_fc, t_ref=5e-9):
    """REFD 300 ps after each hold, and a helper current that moves charge_fc(phase) in each cycle,
    as a 200 ps pulse from 0.8 ns after the hold."""
    time = wave["time"]
    step = time[1] - time[0]
    holds = (np.arange(phase.size) + 0.5) * t_ref
    wave = dict(wave)
    wave["refd"] = edges(time, holds + 300e-12, 1e-9)
    current = np.zeros_like(time)
    for hold, charge in zip(holds, charge_fc(phase) * 1e-15):
        first = int(round((hold + 0.8e-9) / step))
        current[first:first + 200] = charge / (200 * step)
    wave["ihelper"] = current
    return wave


def window_charge(down_zero, up_zero, slope_fc=1.0):
    """Charge (fC) rising from zero at down_zero and up_zero by slope_fc a ps outward."""
    return lambda phase: np.where(phase > up_zero, slope_fc * (phase - up_zero),
                                  np.where(phase < down_zero, -slope_fc * (down_zero - phase), 0.0))


# ----------------------------------------------------------------------------
# Dead zone and offset
# ----------------------------------------------------------------------------

def test_dead_zone_known_answer():
    half_width, centre = deadzone.dead_zone(*per_cycle(80.0, 30.0))
    assert half_width == pytest.approx(80.0, abs=0.5)
    assert centre == pytest.approx(30.0, abs=0.5)


def test_dead_zone_across_one_long_step():
    # The dz bench slides 50 ps a cycle but 100 ps in one cycle of the quiet window.
    steps = np.full(16, 50.0)
    steps[6] = 100.0
    slide = -300.0 + np.concatenate(([0.0], np.cumsum(steps)))
    up = np.clip(slide - (30.0 + 76.0), 0, None)
    down = np.clip((30.0 - 76.0) - slide, 0, None)
    half_width, centre = deadzone.dead_zone(slide, up, down)
    assert half_width == pytest.approx(76.0, abs=0.5)
    assert centre == pytest.approx(30.0, abs=0.5)


def test_dead_zone_doubles_with_window():
    narrow, _ = deadzone.dead_zone(*per_cycle(60.0, 0.0))
    wide, _ = deadzone.dead_zone(*per_cycle(120.0, 0.0))
    assert wide == pytest.approx(2 * narrow, rel=0.02)


def test_offset_sign_follows_centre():
    assert deadzone.lock_offset(30.0) == pytest.approx(-30.0)
    assert deadzone.lock_offset(-30.0) == pytest.approx(30.0)
    assert deadzone.lock_offset(312.5 + 20.0) == pytest.approx(-20.0)
    assert deadzone.lock_offset(-156.25) == pytest.approx(156.25)


def test_swapped_pulses_fail():
    slide, up, down = per_cycle(80.0, 0.0)
    with pytest.raises(deadzone.DeadZoneError, match="swapped"):
        deadzone.dead_zone(slide, down, up)


def test_idle_margin_takes_the_smaller_side_in_both_orders():
    assert deadzone.idle_margin(60.0, 10.0) == pytest.approx(50.0)
    assert deadzone.idle_margin(120.0, 10.0) == pytest.approx(26.25)
    assert deadzone.idle_margin(90.0, -40.0) == pytest.approx(156.25 - 130.0)


def test_narrowest_pulse_in_both_orders():
    assert deadzone.narrowest_pulse([0.0, 41.0, 90.0], [0.0, 0.0, 23.0]) == pytest.approx(23.0)
    assert deadzone.narrowest_pulse([0.0, 0.0, 23.0], [0.0, 41.0, 90.0]) == pytest.approx(23.0)


def test_no_pulse_fails():
    with pytest.raises(deadzone.DeadZoneError, match="no UPD or DND"):
        deadzone.narrowest_pulse([0.0, 0.0], [0.0, 0.0])


# ----------------------------------------------------------------------------
# Charge window
# ----------------------------------------------------------------------------

FC = 1e-15


def charge_sweep(down_zero, up_zero, slope_fc=1.2, start=-300.0, step=5.0, cycles=121, shift=-290.0):
    """Slides on a grid, charges that rise from zero at down_zero and up_zero by slope_fc a ps outward
    (negative on the DND side), and helper errors of slide + shift."""
    slide = start + step * np.arange(cycles)
    charge = np.where(slide > up_zero, slope_fc * (slide - up_zero), 0.0)
    charge = np.where(slide < down_zero, -slope_fc * (down_zero - slide), charge) * FC
    return slide, charge, slide + shift


def test_charge_window_known_answer():
    # Zeros on the grid, so the 4 fC crossings lie 4 / 1.2 ps outside them, on the interpolated line.
    window = deadzone.charge_window(*charge_sweep(-140.0, 110.0))
    assert window["down_edge"] == pytest.approx(-140.0 - 4 / 1.2, abs=1e-6)
    assert window["up_edge"] == pytest.approx(110.0 + 4 / 1.2, abs=1e-6)
    assert window["half_width"] == pytest.approx(125.0 + 4 / 1.2, abs=1e-6)
    assert window["centre"] == pytest.approx(-15.0, abs=1e-6)
    assert window["down_error"] == pytest.approx(-140.0 - 4 / 1.2 - 290.0, abs=1e-6)
    assert window["up_error"] == pytest.approx(110.0 + 4 / 1.2 - 290.0, abs=1e-6)


def test_charge_window_in_any_order():
    slide, charge, error = charge_sweep(-140.0, 110.0)
    order = np.random.default_rng(3).permutation(slide.size)
    assert deadzone.charge_window(slide[order], charge[order], error[order]) == pytest.approx(
        deadzone.charge_window(slide, charge, error))


def test_charge_window_interpolates_a_quiet_charge():
    # 2 fC quiet and 10 fC charged, 5 ps apart: a quarter of the way, 1.25 ps, on both sides.
    slide = np.array([-30.0, -25.0, -20.0, -10.0, 0.0, 10.0, 20.0, 25.0, 30.0])
    charge = np.array([-40.0, -10.0, -2.0, 0.0, 0.0, 0.0, 2.0, 10.0, 40.0]) * FC
    window = deadzone.charge_window(slide, charge, slide)
    assert window["down_edge"] == pytest.approx(-21.25)
    assert window["up_edge"] == pytest.approx(21.25)
    assert window["half_width"] == pytest.approx(21.25)
    assert window["centre"] == pytest.approx(0.0, abs=1e-9)


def test_charge_window_of_a_step():
    # A pump that jumps from nothing to 50 fC: the edge lies 4/50 of the bracket past the quiet cycle.
    slide = np.array([-60.0, -55.0, -50.0, -20.0, 10.0, 40.0, 70.0, 75.0, 80.0])
    charge = np.array([-55.0, -50.0, 0.0, 0.0, 0.0, 0.0, 0.0, 50.0, 60.0]) * FC
    window = deadzone.charge_window(slide, charge, slide)
    assert window["down_edge"] == pytest.approx(-50.0 - 0.4)
    assert window["up_edge"] == pytest.approx(70.0 + 0.4)
    assert window["centre"] == pytest.approx(10.0)
    assert window["half_width"] == pytest.approx(60.4)


def test_charge_window_follows_the_window():
    narrow = deadzone.charge_window(*charge_sweep(-60.0, 60.0, slope_fc=2.0))["half_width"]
    wide = deadzone.charge_window(*charge_sweep(-120.0, 120.0, slope_fc=2.0))["half_width"]
    assert narrow == pytest.approx(62.0)
    assert wide == pytest.approx(122.0)


def test_charge_window_brackets_in_both_orders():
    # One side bracketed by 5 ps and the other by 8 ps, each way round.
    slide = np.array([-200.0, -100.0, -95.0, -50.0, 0.0, 50.0, 92.0, 100.0, 200.0])
    charge = np.array([-80.0, -20.0, 0.0, 0.0, 0.0, 0.0, 0.0, 20.0, 80.0]) * FC
    window = deadzone.charge_window(slide, charge, slide)
    assert window["down_bracket"] == pytest.approx(5.0)
    assert window["up_bracket"] == pytest.approx(8.0)
    window = deadzone.charge_window(-slide[::-1], -charge[::-1], -slide[::-1])
    assert window["down_bracket"] == pytest.approx(8.0)
    assert window["up_bracket"] == pytest.approx(5.0)


def test_charge_window_takes_the_innermost_charge():
    # A DND runt inside the quiet cycles narrows the window to it.
    slide, charge, error = charge_sweep(-140.0, 110.0)
    runt = np.flatnonzero(slide == -100.0)[0]
    charge[runt] = -6 * FC
    window = deadzone.charge_window(slide, charge, error)
    assert window["down_edge"] == pytest.approx(-100.0 + 5.0 * 2 / 6)


@pytest.mark.parametrize("change, match", [
    (lambda s, q: (s, np.where(q < 0, 0.0, q)), "no cycle with DND charge"),
    (lambda s, q: (s, np.where(q > 0, 0.0, q)), "no cycle with UP charge"),
    (lambda s, q: (s, np.where(q == 0, 5 * FC, q)), "no quiet cycle"),
    (lambda s, q: (s, np.where(s < -250, -q, q)), "wrong sign"),
    (lambda s, q: (s, np.where(s > 200, -q, q)), "wrong sign"),
    (lambda s, q: (s, np.where(q == 0, np.where(s < 0, -5 * FC, 5 * FC), np.where(s > 250, 0.0, q))),
     "no quiet cycle between"),
])
def test_charge_window_garbled_sides_fail(change, match):
    slide, charge, error = charge_sweep(-140.0, 110.0)
    slide, charge = change(slide, charge)
    with pytest.raises(deadzone.DeadZoneError, match=match):
        deadzone.charge_window(slide, charge, error)


def test_charge_window_of_coarse_steps_fails():
    # 25 ps a cycle leaves the edges unresolved.
    with pytest.raises(deadzone.DeadZoneError, match="edge lies between cycles 25.0 ps apart"):
        deadzone.charge_window(*charge_sweep(-140.0, 110.0, step=25.0, cycles=25))


def test_charge_window_needs_cycles_and_finite_values():
    slide, charge, error = charge_sweep(-10.0, 10.0, start=-20.0, cycles=7)
    with pytest.raises(deadzone.DeadZoneError, match="7 cycles"):
        deadzone.charge_window(slide, charge, error)
    slide, charge, error = charge_sweep(-140.0, 110.0)
    for name in range(3):
        columns = [slide.copy(), charge.copy(), error.copy()]
        columns[name][40] = np.nan
        with pytest.raises(deadzone.DeadZoneError, match="finite"):
            deadzone.charge_window(*columns)
    with pytest.raises(deadzone.DeadZoneError, match="equal lengths"):
        deadzone.charge_window(slide, charge[:-1], error)
    slide[41] = slide[40]
    with pytest.raises(deadzone.DeadZoneError, match="share one slide"):
        deadzone.charge_window(slide, charge, error)


def test_edge_share_needs_a_bracket():
    assert deadzone.edge_share(0.0, -8 * FC) == pytest.approx(0.5)
    with pytest.raises(deadzone.DeadZoneError, match="do not bracket"):
        deadzone.edge_share(5 * FC, 9 * FC)
    with pytest.raises(deadzone.DeadZoneError, match="do not bracket"):
        deadzone.edge_share(0.0, 3 * FC)


def test_lock_error_is_the_error_where_the_hold_meets_the_crossing():
    held = np.array([-100.0, -50.0, 0.0, 80.0, 150.0])
    assert deadzone.lock_error(held + 25.0, held) == pytest.approx(25.0)
    # Errors a whole VCO period apart are one lock point.
    assert deadzone.lock_error(held + 25.0 + np.array([0.0, 312.5, 0.0, -312.5, 625.0]), held) == pytest.approx(25.0)


def test_lock_error_across_half_a_period():
    held = np.zeros(4)
    error = np.array([155.0, 157.0, -155.0, 156.0])
    assert abs(deadzone.lock_error(error, held)) == pytest.approx(156.25, abs=1.0)


def test_lock_error_fails_where_error_and_hold_part():
    held = np.array([0.0, 10.0, 20.0])
    with pytest.raises(deadzone.DeadZoneError, match="moved"):
        deadzone.lock_error(np.array([0.0, 10.0, 100.0]), held)
    with pytest.raises(deadzone.DeadZoneError, match="equal lengths"):
        deadzone.lock_error(np.zeros(2), np.zeros(3))
    with pytest.raises(deadzone.DeadZoneError, match="finite"):
        deadzone.lock_error(np.array([np.nan]), np.zeros(1))


def test_lock_turns_bring_the_centre_within_half_a_period():
    assert deadzone.lock_turns(285.0) == pytest.approx(312.5)
    assert deadzone.lock_turns(10.0) == pytest.approx(0.0)
    assert deadzone.lock_turns(-400.0) == pytest.approx(-312.5)
    assert deadzone.lock_offset(285.0) == pytest.approx(-(285.0 - deadzone.lock_turns(285.0)))


def test_axis_spread_catches_a_slipped_period():
    slide = np.arange(10) * 20.0
    error = slide - 290.0 + np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9.0])
    assert deadzone.axis_spread(slide, error) == pytest.approx(9.0)
    assert deadzone.axis_spread(slide[::-1], error[::-1]) == pytest.approx(9.0)
    slide[6:] -= 312.5
    with pytest.raises(deadzone.DeadZoneError, match="slipped"):
        deadzone.axis_spread(slide, error)
    with pytest.raises(deadzone.DeadZoneError, match="slipped"):
        deadzone.axis_spread(slide, np.full(10, np.nan))


def test_first_pulses_in_both_orders():
    slide = np.array([-100.0, -50.0, 0.0, 50.0, 100.0])
    assert deadzone.first_pulses(slide, [0, 0, 0, 40.0, 90.0], [80.0, 30.0, 0, 0, 0]) == (50.0, -50.0)
    assert deadzone.first_pulses(slide[::-1], [90.0, 40.0, 0, 0, 0], [0, 0, 0, 30.0, 80.0]) == (50.0, -50.0)
    with pytest.raises(deadzone.DeadZoneError, match="no UPD pulse"):
        deadzone.first_pulses(slide, np.zeros(5), [80.0, 30.0, 0, 0, 0])
    with pytest.raises(deadzone.DeadZoneError, match="above the UPD pulse"):
        deadzone.first_pulses(slide, [0, 0, 0, 40.0, 90.0], [80.0, 30.0, 0, 0, 10.0])


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_pulse_width_between_samples():
    # A trapezoid 47 ps wide at half height, sampled every 5 ps like the bench
    time = np.arange(0, 400e-12, 5e-12)
    value = np.interp(time, [0, 100e-12, 110e-12, 147e-12, 157e-12, 1], [0, 0, 1.8, 1.8, 0, 0])
    width = deadzone.pulse_width(time, value, 0.9, 0.0, 400e-12)
    assert width * 1e12 == pytest.approx(47.0, abs=0.5)
    assert deadzone.pulse_width(time, value, 0.9, 120e-12, 400e-12) * 1e12 == pytest.approx(32.0, abs=0.5)


def test_cycle_table_recovers_sweep():
    wave, phase = waveform(90.0, 200.0)
    slide, up, down = deadzone.cycle_table(wave)
    half_width, centre = deadzone.dead_zone(slide, up, down)
    assert np.all(np.diff(slide) == pytest.approx(10.0, abs=1.5))
    assert half_width == pytest.approx(90.0, abs=2.0)
    assert deadzone.lock_offset(centre) == pytest.approx(deadzone.lock_offset(200.0), abs=2.0)


def test_launch_shift_follows_the_launching_edge():
    wave, _ = waveform(90.0, 40.0)
    held, _, _ = deadzone.cycle_table(wave)
    for periods in (0, 1, 2):
        slide, _, _ = deadzone.cycle_table(divider_waves(wave, periods), launch=True)
        assert np.median(slide - held) == pytest.approx(periods * 10.0 / 16, abs=0.05)


def test_cycle_table_from_start():
    wave, _ = waveform(90.0, 40.0)
    slide, _, _ = deadzone.cycle_table(wave, skip=0, start=20.1e-9)
    assert slide.size == 70 - 5


def test_cycle_charge_known_answer():
    wave, phase = waveform(90.0, -30.0, cycles=30)
    charge = window_charge(-120.0, 60.0)
    wave = helper_waves(wave, phase, charge)
    measured = deadzone.cycle_charge(wave, skip=1)
    # The first hold is skipped and the last one's window leaves the waveform.
    assert measured.size == 28
    assert measured * 1e15 == pytest.approx(charge(phase[1:29]), abs=0.02)
    assert np.count_nonzero(measured < -1e-15) == 1 and np.count_nonzero(measured > 1e-15) == 8


def test_helper_error_known_answer():
    wave, phase = waveform(90.0, -30.0, cycles=30)
    wave = helper_waves(divider_waves(wave, 0), phase, window_charge(-120.0, 60.0))
    error = deadzone.helper_error(wave, skip=1)
    # DIV comes 150 ps after the crossing nearest the hold, and REFD 300 ps after the hold. The
    # waveform's edges fall between samples, which moves them by up to 1 ps.
    assert error == pytest.approx(phase[1:29] - 150.0, abs=1.01)


def test_helper_error_needs_one_refd_edge_a_cycle():
    wave, phase = waveform(90.0, -30.0, cycles=30)
    wave = helper_waves(divider_waves(wave, 0), phase, window_charge(-120.0, 60.0))
    wave["refd"] = np.zeros_like(wave["time"])
    with pytest.raises(deadzone.DeadZoneError, match="0 REFD edges"):
        deadzone.helper_error(wave, skip=1)


def test_main_prints_the_charge_window(monkeypatch, tmp_path, capsys):
    # Phases run from -140 ps by 10 ps a cycle, so the zeros at -120 and +60 ps fall on cycles, and the
    # 4 fC crossings at 1 fC a ps lie at -124 and +64 ps: D 94 ps about -30 ps.
    wave, phase = waveform(90.0, -30.0, cycles=30)
    wave = helper_waves(divider_waves(wave, 0), phase, window_charge(-120.0, 60.0))
    wave["vco_n"] = 1.0 - wave["vdiff"] / 2
    monkeypatch.setattr(deadzone, "read_wrdata", lambda path, names: wave)
    (tmp_path / deadzone.PLAN_FILE).write_text("sweep_start 1e-10\nreference_period 5e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deadzone.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}
    # The strobe's edge falls between samples, which moves the slides by 0.5 ps either way.
    assert figures["dead_zone_ps"] == pytest.approx(94.0, abs=0.6)
    assert figures["window_centre_ps"] == pytest.approx(-30.0, abs=0.6)
    assert figures["window_up_edge_ps"] == pytest.approx(64.0, abs=0.6)
    assert figures["window_down_edge_ps"] == pytest.approx(-124.0, abs=0.6)
    assert figures["offset_ps"] == pytest.approx(30.0, abs=0.6)
    assert figures["idle_margin_ps"] == pytest.approx(156.25 - 94.0 - 30.0, abs=1.2)
    assert figures["helper_error_up_edge_ps"] == pytest.approx(64.0 - 150.0, abs=1.1)
    assert figures["helper_error_down_edge_ps"] == pytest.approx(-124.0 - 150.0, abs=1.1)
    # DIV follows the crossing nearest the hold by 150 ps, so the helper's error at the sampler's lock
    # point is -150 ps, and the edges lie where the slide axis puts them.
    assert figures["lock_error_ps"] == pytest.approx(-150.0, abs=1.1)
    assert figures["lock_up_edge_ps"] == pytest.approx(64.0, abs=1.1)
    assert figures["lock_down_edge_ps"] == pytest.approx(-124.0, abs=1.1)
    assert figures["first_up_pulse_ps"] == pytest.approx(70.0, abs=0.6)
    assert figures["first_down_pulse_ps"] == pytest.approx(-130.0, abs=0.6)
    assert figures["min_pulse_ps"] == pytest.approx(10.0, abs=1.1)
    assert figures["edge_bracket_ps"] == pytest.approx(10.0, abs=1.1)
    assert figures["sweep_cycles"] == 28
    assert figures["axis_spread_ps"] < 3.0


def test_main_without_charge_fails(monkeypatch, tmp_path):
    wave, phase = waveform(90.0, -30.0, cycles=30)
    wave = helper_waves(divider_waves(wave, 0), phase, lambda phase: np.zeros_like(phase))
    wave["vco_n"] = 1.0 - wave["vdiff"] / 2
    monkeypatch.setattr(deadzone, "read_wrdata", lambda path, names: wave)
    (tmp_path / deadzone.PLAN_FILE).write_text("sweep_start 1e-10\nreference_period 5e-9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(deadzone.DeadZoneError, match="no cycle with DND charge"):
        deadzone.main()


def test_divider_delay_known_answer():
    wave = divider_waves(waveform(90.0, 40.0)[0], 1)
    assert deadzone.divider_delay(wave) == pytest.approx(150.0, abs=1.0)


def test_tank_levels_of_a_sine():
    time = np.arange(0, 20e-9, 2e-12)
    vdiff = 1.3 * np.sin(2 * np.pi * 3.2e9 * time)
    wave = {"time": time, "vdiff": vdiff, "vco_n": 1.0 - vdiff / 2}
    swing, mean, amplitude, frequency = deadzone.tank_levels(wave, 1e-9)
    assert swing == pytest.approx(1.3, abs=0.005)
    assert mean == pytest.approx(1.0, abs=0.005)
    assert amplitude == pytest.approx(0.65, abs=0.005)
    assert frequency == pytest.approx(3.2e9, rel=1e-4)


def test_plan_known_answer(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("sweep_start 2.56297E-08\nreference_period 4.94756E-09\n")
    plan = deadzone.read_plan(path)
    assert plan["sweep_start"] == pytest.approx(25.6297e-9)
    assert plan["reference_period"] == pytest.approx(4.94756e-9)


def test_garbled_plan_fails():
    with pytest.raises(deadzone.DeadZoneError, match="unreadable"):
        deadzone.read_plan(CASES / "dz_plan_garbled.txt")


def test_plan_without_period_fails(tmp_path):
    path = tmp_path / "plan.txt"
    path.write_text("sweep_start 2.56297E-08\n")
    with pytest.raises(deadzone.DeadZoneError, match="no reference_period"):
        deadzone.read_plan(path)


def test_sweep_without_pulses_fails():
    wave, _ = waveform(90.0, 200.0)
    wave["upd"][:] = 0.0
    with pytest.raises(deadzone.DeadZoneError, match="UPD"):
        deadzone.dead_zone(*deadzone.cycle_table(wave))


def test_garbled_file_fails():
    with pytest.raises(WaveformError):
        deadzone.read_wrdata(CASES / "dz_wave_garbled.txt", deadzone.WAVE_NAMES)


def test_missing_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError, match="no waveform file"):
        deadzone.main()
