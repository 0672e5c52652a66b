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


def test_quiet_window_brackets_the_edges():
    slide, up, down = per_cycle(80.0, 30.0, step=25.0)
    up = np.where(up < 40.0, 0.0, up)
    down = np.where(down < 40.0, 0.0, down)
    inner, outer = deadzone.no_pulse_window(slide, up, down)
    assert inner <= 80.0 + 40.0 <= outer
    assert outer - inner == pytest.approx(25.0)


def test_quiet_window_needs_a_quiet_cycle():
    slide = np.arange(10.0)
    with pytest.raises(deadzone.DeadZoneError, match="no cycle without a pulse"):
        deadzone.no_pulse_window(slide, np.where(slide > 4, 1.0, 0.0), np.where(slide < 5, 1.0, 0.0))


def test_no_pulse_fails():
    with pytest.raises(deadzone.DeadZoneError, match="no UPD or DND"):
        deadzone.narrowest_pulse([0.0, 0.0], [0.0, 0.0])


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
