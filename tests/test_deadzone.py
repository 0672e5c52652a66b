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


# ----------------------------------------------------------------------------
# Dead zone and offset
# ----------------------------------------------------------------------------

def test_dead_zone_known_answer():
    half_width, centre = deadzone.dead_zone(*per_cycle(80.0, 30.0))
    assert half_width == pytest.approx(80.0, abs=0.5)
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
    wave, phase = waveform(90.0, 40.0)
    slide, up, down = deadzone.cycle_table(wave)
    half_width, centre = deadzone.dead_zone(slide, up, down)
    assert np.all(np.diff(slide) == pytest.approx(10.0, abs=1.5))
    assert half_width == pytest.approx(90.0, abs=2.0)
    assert deadzone.lock_offset(centre) == pytest.approx(deadzone.lock_offset(40.0), abs=2.0)


def test_sweep_without_pulses_fails():
    wave, _ = waveform(90.0, 40.0)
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
