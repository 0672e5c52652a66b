# ============================================================================
# test_model_bench.py  known answers of the model bench's measurements
# ============================================================================

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_bench as bench  # noqa: E402
from model.params import nominal  # noqa: E402

F_VCO = 3.2e9


# ----------------------------------------------------------------------------
# Sampler and detector
# ----------------------------------------------------------------------------

def sweep_lags(count=19, step=1 / 7.5):
    return (np.arange(count) * step + 0.5) % 1.0 - 0.5


def pump_points(gain, cap, zero):
    held = np.array(bench.PUMP_HELD)
    return held, cap * np.tanh(gain * (held - zero) / cap) * 1e-15


@pytest.mark.parametrize("gain", [-90.0, 90.0])
def test_pump_fit_recovers_its_curve(gain):
    held, charge = pump_points(gain, 13.0, 0.01)
    found, cap, zero, rms = bench.pump_fit(held, charge)
    assert found == pytest.approx(gain * 1e-15, rel=0.02)
    assert cap == pytest.approx(13e-15, rel=0.02)
    assert zero == pytest.approx(0.01, abs=0.002)
    assert rms < 0.05e-15


def test_pump_fit_reads_a_pump_with_a_zero_input_current():
    held = np.array(bench.PUMP_HELD)
    charge = (1.8 + 16.0 * np.tanh(-85.0 * held / 16.0)) * 1e-15
    found, cap, zero, rms = bench.pump_fit(held, charge)
    expected = 16.0 / 85.0 * math.atanh(1.8 / 16.0)
    assert zero == pytest.approx(expected, abs=1e-4)
    assert found == pytest.approx(-85e-15 * (1 - (1.8 / 16.0) ** 2), rel=0.01)
    assert cap == pytest.approx(16e-15, rel=0.01)
    assert rms < 0.05e-15


def test_pump_levels_reach_the_held_amplitude():
    assert bench.pump_levels(0.8) == bench.PUMP_HELD
    levels = bench.pump_levels(1.6)
    assert levels[-2:] == (-1.6, 1.6)
    assert levels[:-2] == bench.PUMP_HELD[:-2]


def test_pump_fit_refuses_a_dead_pump():
    held, _ = pump_points(90.0, 13.0, 0.0)
    with pytest.raises(bench.BenchError):
        bench.pump_fit(held, np.zeros_like(held))


@pytest.mark.parametrize("gain, expected", [(-1.0, 0.02), (1.0, 0.48)])
def test_detector_zero_on_the_raising_slope(gain, expected):
    # held = -1.5 sin(2 pi lag) + 0.05, pump zero at 0.05 - 1.5 sin(2 pi 0.02)
    amplitude, phase = 1.5, math.pi
    zero_v = 0.05 - 1.5 * math.sin(2 * math.pi * 0.02)
    assert bench.detector_zero(amplitude, phase, 0.05, zero_v, gain) == pytest.approx(expected, abs=1e-9)


def test_detector_zero_out_of_reach_fails():
    with pytest.raises(bench.BenchError):
        bench.detector_zero(0.5, 0.0, 0.0, 0.6, 1.0)


def pump_wave(charges, held_levels):
    """Pump pulses 0.9 ns after each fixture edge, with the held voltage and a square current."""
    time = np.arange(0, bench.PUMP_STOP, 5e-12)
    pump = np.zeros_like(time)
    held = np.zeros_like(time)
    current = np.zeros_like(time)
    for index, (charge, volts) in enumerate(zip(charges, held_levels)):
        for edge in (bench.pump_period(index), bench.pump_period(index) + bench.T_REF):
            during = (time >= edge + 0.9e-9) & (time < edge + 1.4e-9)
            pump[during] = 1.8
            current[during] = charge / 0.5e-9
            held[(time >= edge + 0.7e-9) & (time < edge + 4e-9)] = volts
    return {"time": time, "pump": pump, "vs_p": 1.2 + held / 2, "vs_n": 1.2 - held / 2, "iout": current}


def test_pump_cycles_read_the_second_period():
    held = np.array(bench.PUMP_HELD)
    charges = -13e-15 * np.tanh(held / 0.15)
    rows = bench.pump_cycles(pump_wave(charges, held), 1.8)
    assert rows[:, 0] == pytest.approx(held, abs=1e-3)
    assert rows[:, 1] == pytest.approx(charges, rel=0.02)


def test_pump_cycles_without_pulses_fail():
    data = pump_wave(np.zeros(len(bench.PUMP_HELD)), np.array(bench.PUMP_HELD))
    data["pump"] = np.zeros_like(data["pump"])
    with pytest.raises(bench.BenchError):
        bench.pump_cycles(data, 1.8)


def test_sampler_fit_finds_the_amplitude():
    lag = sweep_lags()
    amplitude, _, centre, sign = bench.sampler_fit(lag, -1.4 * np.sin(2 * np.pi * lag) + 0.05)
    assert amplitude == pytest.approx(1.4, rel=1e-6)
    assert centre == pytest.approx(0.05, abs=1e-6)
    assert sign == -1


def test_sampler_fit_needs_most_of_a_period():
    lag = np.linspace(-0.1, 0.2, 12)
    with pytest.raises(bench.BenchError):
        bench.sampler_fit(lag, np.sin(2 * np.pi * lag))


def test_lock_common_takes_the_slope_where_a_later_vco_gives_more_charge():
    lag = sweep_lags(count=30, step=1 / 29)
    held = -1.5 * np.sin(2 * np.pi * lag)
    charge = 10e-15 * np.sin(2 * np.pi * lag - 0.6)
    # common mode 1.29 V about lag 0, where held falls and the charge rises, and 1.37 V about lag 0.5
    common = np.where(np.cos(2 * np.pi * lag) > 0, 1.29, 1.37)
    cycles = np.column_stack([lag, held, charge, np.zeros_like(lag), common])
    assert bench.lock_common(cycles, 1.5) == pytest.approx(1.29)
    assert bench.lock_common(np.column_stack([lag, held, -charge, np.zeros_like(lag), common]), 1.5) == pytest.approx(1.37)


# ----------------------------------------------------------------------------
# Helper pump and filter
# ----------------------------------------------------------------------------

def helper_waveform(up_amps, down_amps, widths=(0.64e-9, 1.64e-9)):
    """UPD and DND pulses of two widths at half swing, and a pump current 40 ps shorter with injection."""
    time = np.arange(0, 25e-9, 2e-12)
    current = np.zeros_like(time)
    upd = np.zeros_like(time)
    dnd = np.zeros_like(time)
    pulses = [(5e-9, widths[0], up_amps, upd), (9e-9, widths[1], up_amps, upd),
              (13e-9, widths[0], down_amps, dnd), (17e-9, widths[1], down_amps, dnd)]
    for start, width, amps, gate in pulses:
        gate[(time >= start) & (time < start + width)] = 1.8
        current[(time >= start) & (time < start + width - 40e-12)] += amps
        # switch injection, the same for either width
        current[(time >= start) & (time < start + 20e-12)] += 0.3e-3
    data = {"time": time}
    for level in ("lo", "mid", "hi"):
        data |= {f"ihelp_{level}": current, f"upd_{level}": upd, f"dnd_{level}": dnd}
    return data


def test_helper_currents_from_two_widths():
    pulses = bench.helper_pulses(helper_waveform(0.8e-3, -0.5e-3), 1.8)
    currents = bench.helper_currents(pulses)
    assert currents[("up", "mid")] == pytest.approx(0.8e-3, rel=0.01)
    assert currents[("down", "hi")] == pytest.approx(-0.5e-3, rel=0.01)
    assert pulses[("up", "lo")][0][0] == pytest.approx(0.64e-9, abs=3e-12)


def test_lost_widths_from_the_short_pulse():
    # 0.6 ns of current and 6 fC of injection against 0.64 ns at half swing, on a 2 ps grid
    pulses = bench.helper_pulses(helper_waveform(0.8e-3, -0.5e-3), 1.8)
    lost = bench.helper_lost_widths(pulses, bench.helper_currents(pulses))
    assert lost[("up", "mid")] == pytest.approx(32.5e-12, abs=5e-12)
    assert lost[("down", "lo")] == pytest.approx(52e-12, abs=5e-12)


def test_helper_currents_refuse_swapped_pumps():
    with pytest.raises(bench.BenchError):
        bench.helper_currents(bench.helper_pulses(helper_waveform(-0.8e-3, 0.5e-3), 1.8))


def test_helper_pulses_refuse_both_sides_at_once():
    data = helper_waveform(0.8e-3, -0.5e-3)
    data["dnd_mid"] = data["dnd_mid"].copy()
    data["dnd_mid"][(data["time"] >= 5e-9) & (data["time"] < 5.1e-9)] = 1.8
    with pytest.raises(bench.BenchError):
        bench.helper_pulses(data, 1.8)


def test_helper_pulses_refuse_a_short_pulse_out_of_range():
    with pytest.raises(bench.BenchError):
        bench.helper_pulses(helper_waveform(0.8e-3, -0.5e-3, widths=(0.1e-9, 1.1e-9)), 1.8)


def test_helper_sources_space_each_pair_by_its_error():
    lines = bench.helper_sources()
    edges = {}
    for line in lines:
        name, words = line.split()[0], line[line.index("(") + 1:line.rindex(")")].split()
        times = [float(word) for word in words[0::2]]
        edges[name] = times[1::4][:len(bench.HELPER_PAIRS)]
    for index, (_, lead) in enumerate(bench.HELPER_PAIRS):
        assert edges["vhdiv"][index] - edges["vhref"][index] == pytest.approx(lead, abs=1e-15)


# ----------------------------------------------------------------------------
# Helper flag
# ----------------------------------------------------------------------------

def flag_waveform(edge=40e-12, trip=131e-12, appear=100e-12, moves=(126e-12, 126e-12), swap=False,
                  stuck=False, reverse=False, errors=None):
    """UPD, DND, HELPER_FLAG and pump current of the flag fixture on a 2 ps grid: each pair's pulse grows
    from its edge but shows only from appear, the pump moves 0.8 mA from moves (UP, DN) and HELPER_FLAG
    sets from trip until FLAG_CLR."""
    errors = bench.flag_errors() if errors is None else errors
    time = np.arange(0, bench.FLAG_START + errors.size * bench.FLAG_PERIOD, 2e-12)
    upd, dnd, flag, pump = (np.zeros_like(time) for _ in range(4))
    for index, error in enumerate(errors):
        at = bench.FLAG_START + index * bench.FLAG_PERIOD
        width = 1.04 * (abs(error) - edge)
        gate = upd if (error > 0) != swap else dnd
        if abs(error) >= appear:
            gate[(time >= at + 0.2e-9) & (time < at + 0.2e-9 + width)] = 1.8
        if abs(error) > moves[0 if error > 0 else 1]:
            sign = 1.0 if (error > 0) != reverse else -1.0
            pump[(time >= at + 0.4e-9) & (time < at + 0.4e-9 + width - 40e-12)] = sign * 0.8e-3
        if abs(error) > trip or stuck:
            flag[(time >= at + 0.25e-9) & (time < at + bench.FLAG_CLEAR[0] + 20e-12)] = 1.8
    return {"time": time, "upd": upd, "dnd": dnd, "flag": flag, "pump": pump}


def flag_runner(monkeypatch, **shape):
    """A runner whose flag fixture runs give flag_waveform(**shape) for the errors asked, and the
    errors of each run."""
    asked = []

    def run(runner, errors, name):
        asked.append((name, errors))
        return flag_waveform(errors=errors, **shape)

    monkeypatch.setattr(bench, "run_flag", run)
    return type("Runner", (), {"vdd": 1.8})(), asked


def both_runs(**shape):
    """The coarse and fine tables together, as helper_flag joins them."""
    coarse = bench.flag_table(flag_waveform(**shape), 1.8, bench.flag_errors())
    errors = bench.fine_errors(coarse)
    fine = bench.flag_table(flag_waveform(errors=errors, **shape), 1.8, errors)
    table = np.vstack([coarse, fine[1:]])
    return table[np.argsort(table[:, 0], kind="stable")]


def test_flag_margins_past_the_fixture_s_edge():
    found = bench.flag_margins(both_runs())
    for side in ("up", "down"):
        assert found[side]["edge"] == pytest.approx(40e-12, abs=1.5e-12)
        assert found[side]["trip"] == pytest.approx(131.25e-12, abs=1e-15)
        assert found[side]["margin"] == pytest.approx(91.25e-12, abs=1.5e-12)
        assert found[side]["pulse"] == pytest.approx(100e-12, abs=1e-15)
        assert found[side]["charge"] == pytest.approx(126.25e-12, abs=1e-15)
        assert found[side]["gap"] == pytest.approx(-5e-12, abs=1e-15)


def test_fine_run_steps_across_each_first_showing():
    coarse = bench.flag_table(flag_waveform(), 1.8, bench.flag_errors())
    errors = bench.fine_errors(coarse)
    assert errors[0] == 0.0
    up = np.round(errors[errors > 0] * 1e12, 6).tolist()
    assert up == [92.5, 95.0, 97.5, 122.5, 125.0, 127.5, 132.5, 135.0, 137.5]
    assert np.round(-errors[errors < 0][::-1] * 1e12, 6).tolist() == up


def test_flag_gap_is_positive_where_the_flag_leads_the_charge():
    found = bench.flag_margins(both_runs(moves=(141e-12, 136e-12)))
    assert found["up"]["gap"] == pytest.approx(10e-12, abs=1e-15)
    assert found["down"]["gap"] == pytest.approx(5e-12, abs=1e-15)


@pytest.mark.parametrize("moves, worst", [((141e-12, 121e-12), 10.0), ((121e-12, 141e-12), 10.0)])
def test_flag_gap_takes_the_larger_side_in_both_orders(monkeypatch, moves, worst):
    runner, asked = flag_runner(monkeypatch, moves=moves)
    _, figures = bench.helper_flag(runner, nominal())
    assert [name for name, _ in asked] == ["model_flag_run", "model_flag_fine"]
    assert figures["flag_gap_ps"] == pytest.approx(worst, abs=1e-9)
    assert sorted((figures["flag_gap_up_ps"], figures["flag_gap_down_ps"])) == pytest.approx([-10.0, 10.0])


@pytest.mark.parametrize("moves", [(141e-12, 121e-12), (121e-12, 141e-12)])
def test_model_helper_moves_charge_from_the_first_charge_in_both_orders(monkeypatch, moves):
    runner, _ = flag_runner(monkeypatch, moves=moves)
    params, figures = bench.helper_flag(runner, nominal())
    # first charge halfway between the 2.5 ps pairs about each move, past the 40 ps edge
    up, down = (move + 1.25e-12 - 40e-12 for move in moves)
    assert params.min_pulse_up_s == pytest.approx(up, abs=1.5e-12)
    assert params.min_pulse_down_s == pytest.approx(down, abs=1.5e-12)
    assert figures["charge_window_up_ps"] == pytest.approx((80e-12 - 10e-12 + up) * 1e12, abs=1.5)
    assert figures["charge_window_down_ps"] == pytest.approx(-(80e-12 + 10e-12 + down) * 1e12, abs=1.5)
    assert figures["slip_trip_late_ps"] == pytest.approx(80 - 10 + 91.25, abs=1.5)


def test_model_helper_keeps_the_least_pulse_where_the_charge_comes_first(monkeypatch):
    runner, _ = flag_runner(monkeypatch, moves=(41e-12, 41e-12), appear=41e-12)
    params, _ = bench.helper_flag(runner, replace(nominal(), min_pulse_up_s=60e-12, min_pulse_down_s=55e-12))
    assert params.min_pulse_up_s == pytest.approx(60e-12)
    assert params.min_pulse_down_s == pytest.approx(55e-12)


def test_flag_table_reads_each_pair():
    table = bench.flag_table(flag_waveform(), 1.8, bench.flag_errors())
    assert table.shape == (bench.flag_errors().size, 5)
    wide = np.flatnonzero(table[:, 0] == 300e-12)[0]
    assert table[wide, 1] == pytest.approx(1.04 * 260e-12, abs=3e-12) and table[wide, 2] == 0.0
    assert table[wide, 3] == 1.0 and table[0, 3] == 0.0
    assert table[wide, 4] == pytest.approx(0.8e-3 * (1.04 * 260e-12 - 40e-12), abs=2e-15)
    assert table[-1, 4] == pytest.approx(-0.8e-3 * (1.04 * 260e-12 - 40e-12), abs=2e-15)


def test_flag_margins_refuse_charge_the_wrong_way():
    with pytest.raises(bench.BenchError, match="other way"):
        bench.flag_margins(both_runs(reverse=True))


def test_flag_margins_refuse_a_charge_that_stops():
    data = flag_waveform()
    at = bench.FLAG_START + np.flatnonzero(bench.flag_errors() == 300e-12)[0] * bench.FLAG_PERIOD
    data["pump"][(data["time"] > at) & (data["time"] < at + bench.FLAG_CLEAR[0])] = 0.0
    with pytest.raises(bench.BenchError, match="charge stops"):
        bench.flag_margins(bench.flag_table(data, 1.8, bench.flag_errors()))


def test_flag_margins_refuse_a_flag_never_set():
    with pytest.raises(bench.BenchError, match="at no pair"):
        bench.flag_margins(both_runs(trip=400e-12))


def test_flag_margins_refuse_swapped_outputs():
    with pytest.raises(bench.BenchError, match="other output"):
        bench.flag_margins(both_runs(swap=True))


def test_flag_table_refuses_a_flag_that_never_clears():
    data = flag_waveform(stuck=True)
    data["flag"][:] = 1.8
    with pytest.raises(bench.BenchError, match="not cleared"):
        bench.flag_table(data, 1.8, bench.flag_errors())


def test_flag_table_refuses_a_missing_pump_current():
    data = flag_waveform()
    del data["pump"]
    with pytest.raises(KeyError):
        bench.flag_table(data, 1.8, bench.flag_errors())


def test_flag_sources_space_each_pair_by_its_error():
    errors = np.array([0.0, 42.5e-12, -97.5e-12])
    lines = bench.flag_sources(errors)
    edges = {}
    for line in lines[:2]:
        name, words = line.split()[0], line[line.index("(") + 1:line.rindex(")")].split()
        edges[name] = [float(word) for word in words[0::2]][1::4]
    for index, error in enumerate(errors):
        assert edges["vfdiv"][index] - edges["vfref"][index] == pytest.approx(error, abs=1e-15)
    assert lines[2].startswith("vfclr fclr 0 pwl(")


def filter_waveform(r_ohm, c1, c2):
    time = np.arange(0, 23e-9, 5e-12)
    total = c1 + c2
    tau = r_ohm * c1 * c2 / total
    elapsed = np.clip(time - bench.FILTER_START - 25e-12, 0, None)
    rise = bench.FILTER_AMPS / total * (elapsed + r_ohm * c1 ** 2 / total * (1 - np.exp(-elapsed / tau)))
    return {"time": time, "fv": 0.9 + rise}


@pytest.mark.parametrize("r_ohm, c1, c2", [(4e3, 40e-12, 2.5e-12), (8e3, 20e-12, 5e-12)])
def test_filter_fit_recovers_r_c1_c2(r_ohm, c1, c2):
    found = bench.filter_fit(filter_waveform(r_ohm, c1, c2))
    assert found == pytest.approx((r_ohm, c1, c2), rel=0.01)


def test_filter_fit_refuses_a_falling_node():
    data = filter_waveform(4e3, 40e-12, 2.5e-12)
    data["fv"] = 1.8 - data["fv"]
    with pytest.raises(bench.BenchError):
        bench.filter_fit(data)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_pulse_lies_between_missing_and_present(order):
    predicted = np.array([-40.0, 10.0, 60.0, 110.0, 160.0])[::order]
    measured = np.array([0.0, 0.0, 0.0, 110.0, 160.0])[::order]
    assert bench.smallest_pulse(predicted, measured) == pytest.approx(85.0)
    assert bench.smallest_pulse(predicted, np.where(predicted > 0, predicted, 0.0)) == 0.0
    with pytest.raises(bench.BenchError):
        bench.smallest_pulse(predicted, np.zeros(5))


# ----------------------------------------------------------------------------
# Band points and the worst lock
# ----------------------------------------------------------------------------

def test_frequency_in_a_window():
    time = np.arange(0, 10e-9, 4e-12)
    data = {"time": time, "vdiff": np.sin(2 * np.pi * F_VCO * time), "vctrl": np.full_like(time, 0.7)}
    hertz, volts = bench.frequency_in(data, 5e-9, 9e-9, "test")
    assert hertz == pytest.approx(F_VCO, rel=1e-4)
    assert volts == pytest.approx(0.7)
    with pytest.raises(bench.BenchError):
        bench.frequency_in(data, 5e-9, 5.5e-9, "test")


def lock_wave(low_hz, high_hz, early_hz, settle_s=10e-9):
    """A lock run whose frequency steps from low_hz to early_hz and then settles to high_hz."""
    time = np.arange(0, bench.LOCK_SETTLE + bench.LOCK_DWELL, 2e-12)
    after = np.clip(time - bench.LOCK_SETTLE, 0.0, None)
    hertz = np.where(time < bench.LOCK_SETTLE, low_hz, high_hz - (high_hz - early_hz) * np.exp(-after / settle_s))
    phase = 2 * np.pi * np.cumsum(hertz) * 2e-12
    vctrl = np.where(time < bench.LOCK_SETTLE, 0.9 - bench.LOCK_SPAN, 0.9 + bench.LOCK_SPAN)
    return {"time": time, "vdiff": np.sin(phase), "vctrl": vctrl}


def test_lock_gain_reads_the_settled_slope_and_the_lock_point():
    low, high = 3.195e9, 3.207e9
    found = bench.lock_gain(lock_wave(low, high, low + 0.8 * (high - low)), 3.2e9, "test")
    slope = (high - low) / (2 * bench.LOCK_SPAN)
    assert found["slope"] == pytest.approx(slope, rel=2e-3)
    assert found["early"] / found["slope"] == pytest.approx(0.85, abs=0.04)
    assert found["centre"] == pytest.approx(0.9, abs=1e-4)
    assert found["vctrl"] == pytest.approx(0.9 - bench.LOCK_SPAN + (3.2e9 - low) / slope, abs=1e-4)


def test_lock_gain_refuses_a_falling_curve():
    with pytest.raises(bench.BenchError):
        bench.lock_gain(lock_wave(3.207e9, 3.195e9, 3.2e9), 3.2e9, "test")


class FakeRun:
    def __init__(self, lock_time_s):
        self.lock_time_s = lock_time_s
        self.handover_s = 1e-6


ERRORS = [0.0, 5e6, -5e6, 10e6, -10e6, 15e6, -15e6, 20e6, -20e6]


@pytest.mark.parametrize("slowest", [0, -1])
def test_lock_sweep_takes_the_slowest_case(monkeypatch, slowest):
    params = nominal()
    own = float(params.bands.frequency(6, params.vmid)) - params.f_target
    chosen = ERRORS[slowest]

    def fake(params, constants, band, start_offset_hz, start_phase_s, cycles):
        error = start_offset_hz + own
        return FakeRun(2.9e-6 if abs(error - chosen) < 1 and start_phase_s == 0.0 else 1.5e-6)

    monkeypatch.setattr(bench, "lock_run", fake)
    worst, (error, phase, _), unlocked, count = bench.lock_sweep(params, None, 6, ERRORS)
    assert worst == pytest.approx(2.9e-6)
    assert error == chosen and phase == 0.0
    assert unlocked == 0 and count == len(ERRORS) * 23


def test_lock_sweep_counts_a_case_that_never_locks(monkeypatch):
    params = nominal()
    own = float(params.bands.frequency(6, params.vmid)) - params.f_target

    def fake(params, constants, band, start_offset_hz, start_phase_s, cycles):
        return FakeRun(float("nan") if abs(start_offset_hz + own - 20e6) < 1 else 1.5e-6)

    monkeypatch.setattr(bench, "lock_run", fake)
    worst, _, unlocked, _ = bench.lock_sweep(params, None, 6, ERRORS)
    assert unlocked == 23
    assert worst == pytest.approx(bench.LOCK_CYCLES * bench.T_REF)


def test_start_errors_reach_half_a_band_and_one_count():
    params = nominal()
    errors, step, count_hz = bench.start_errors(params, {"COUNT_WINDOW_CYCLES": 1024}, 8)
    # about 34 MHz a band and 6.25 MHz a count reach 22.9 MHz, so 25 MHz in 5 MHz steps
    assert count_hz == pytest.approx(6.25e6)
    assert 30e6 < step < 38e6
    assert max(errors) == pytest.approx(25e6) and min(errors) == pytest.approx(-25e6)
    assert len(errors) == 11 and errors[0] == 0.0


def test_start_errors_never_fall_below_the_least_reach():
    params = nominal()
    errors, _, _ = bench.start_errors(params, {"COUNT_WINDOW_CYCLES": 8192}, 8)
    assert max(errors) >= bench.ERROR_LEAST_HZ


# ----------------------------------------------------------------------------
# Sweep cycles
# ----------------------------------------------------------------------------

def synthetic_sweep(lags, charges):
    """Holds every 5 ns at known VCO lags, with the pump's charge and held voltage after each."""
    time = np.arange(0, 5e-9 * (len(lags) + 3), 2e-12)
    holds = 5e-9 * (np.arange(len(lags)) + 3)
    phase = F_VCO * time - np.interp(time, holds, np.unwrap(np.asarray(lags) * 2 * np.pi) / (2 * np.pi))
    strb = np.zeros_like(time)
    pump = np.zeros_like(time)
    held = np.zeros_like(time)
    current = np.zeros_like(time)
    for hold, lag, charge in zip(holds, lags, charges):
        strb[(time > hold - 312e-12) & (time < hold)] = 1.8
        during = (time > hold + 150e-12) & (time < hold + 650e-12)
        pump[during] = 1.8
        held[(time > hold) & (time < hold + 4e-9)] = -np.sin(2 * np.pi * lag)
        current[during] = charge / 0.5e-9
    zeros = np.zeros_like(time)
    return {"time": time, "vdiff": np.sin(2 * np.pi * phase), "strb": strb, "pump": pump, "vs_p": held / 2,
            "vs_n": -held / 2, "upd": zeros, "dnd": zeros, "vctrl": zeros + 0.9, "vzero": zeros + 0.9, "iforce": current,
            "vdd": zeros + 1.8}


def test_sweep_cycles_add_the_charge_that_c1_takes():
    lags = (np.arange(14) * 0.13 + 0.5) % 1.0 - 0.5
    charges = 10e-15 * np.sin(2 * np.pi * lags)
    sweep = synthetic_sweep(lags, charges)
    # C1 charging at 0.1 mA from the source, which sees the same current less
    sweep["vzero"] = 0.8 + 0.1e-3 / 40e-12 * sweep["time"]
    sweep["iforce"] = sweep["iforce"] - 0.1e-3
    rows, _ = bench.sweep_cycles(sweep, 1.8, 40e-12, 2.5e-12)
    count = rows.shape[0]
    assert rows[:, 2] == pytest.approx(charges[2:2 + count], abs=0.4e-15)


def test_sweep_cycles_reads_lag_held_voltage_and_charge():
    lags = (np.arange(14) * 0.13 + 0.5) % 1.0 - 0.5
    charges = 10e-15 * np.sin(2 * np.pi * lags) + 1e-15
    rows, f_vco = bench.sweep_cycles(synthetic_sweep(lags, charges), 1.8, 40e-12, 2.5e-12)
    # the lag grows by 0.13 of a period every 5 ns
    assert f_vco == pytest.approx(F_VCO - 0.13 / 5e-9, rel=2e-4)
    count = rows.shape[0]
    assert count >= 10
    shown = lags[2:2 + count]
    assert rows[:, 0] == pytest.approx(shown, abs=0.01)
    assert rows[:, 1] == pytest.approx(-np.sin(2 * np.pi * shown), abs=0.02)
    assert rows[:, 2] == pytest.approx(charges[2:2 + count], abs=0.3e-15)


# ----------------------------------------------------------------------------
# Varactor's lag, pump memory and the sampler's pull
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, settle_s", [(0.2, 10e-9), (0.35, 4e-9)])
def test_kvco_lag_finds_the_share_and_time_constant(share, settle_s):
    low, high = 3.195e9, 3.207e9
    found_share, tau, slope, _ = bench.kvco_lag(lock_wave(low, high, high - share * (high - low), settle_s))
    assert found_share == pytest.approx(share, abs=0.02)
    assert tau == pytest.approx(settle_s, rel=0.1)
    assert slope == pytest.approx((high - low) / (2 * bench.LOCK_SPAN), rel=0.01)


def test_kvco_lag_refuses_a_falling_curve():
    with pytest.raises(bench.BenchError):
        bench.kvco_lag(lock_wave(3.207e9, 3.195e9, 3.2e9))


def memory_rows(memory, slope=-0.03e-12):
    """First and second period rows of a linear pump that keeps memory of the previous held voltage."""
    held = np.array(bench.PUMP_HELD)
    second = np.column_stack([held, slope * held])
    previous = np.concatenate([[held[0]], held[:-1]])
    first = np.column_stack([held, slope * ((1 - memory) * held + memory * previous)])
    return first, second


@pytest.mark.parametrize("memory", [0.0, 0.45, -0.2])
def test_pump_memory_from_the_first_period(memory):
    first, second = memory_rows(memory)
    assert bench.pump_memory(first, second, -0.03e-12) == pytest.approx(memory, abs=1e-9)


def test_pump_memory_needs_steps_between_small_levels():
    first, second = memory_rows(0.3)
    first[:, 0] *= 10
    second[:, 0] *= 10
    with pytest.raises(bench.BenchError):
        bench.pump_memory(first, second, -0.03e-12)


def test_pump_cycles_read_the_first_period():
    held = np.array(bench.PUMP_HELD)
    charges = -13e-15 * np.tanh(held / 0.15)
    rows = bench.pump_cycles(pump_wave(charges, held), 1.8, period=0)
    assert rows[:, 1] == pytest.approx(charges, rel=0.02)


def test_hold_delay_after_each_reference_edge():
    time = np.arange(0, 60e-9, 5e-12)
    phase = (time - 8e-9 - 1.2e-9) % 4.95e-9
    strobe = np.where(phase < 0.4e-9, 0.0, 1.8)
    strobe[time < 8e-9] = 1.8
    assert bench.hold_delay({"time": time, "strb": strobe}, 1.8, 8e-9, 4.95e-9) == pytest.approx(1.2e-9, abs=10e-12)


def paused_vco(hertz=3.1995e9, offset=37e-12):
    time = np.arange(0, bench.PULL_PAUSE, 2e-12)
    return {"time": time, "vdiff": np.sin(2 * np.pi * hertz * (time - offset))}


@pytest.mark.parametrize("lag", [-60e-12, 20e-12, 150e-12])
def test_pull_reference_places_the_middle_hold(lag):
    hertz, delay = 3.1995e9, 1.0e-9
    first = bench.pull_reference(paused_vco(hertz), delay, lag)
    hold = first + delay + (bench.PULL_LEAD_IN + bench.PULL_READ // 2) * bench.T_REF
    assert bench.PULL_PAUSE < first < bench.PULL_PAUSE + bench.PULL_LEAD + bench.T_VCO
    crossings = 37e-12 + np.arange(0, 400) / hertz
    assert np.min(np.abs(crossings - (hold + lag))) < 0.5e-12


def pull_run(pull, side, drift=0.0, zero=40e-12, delay=1.0e-9, f0=3.2e9):
    """Reference edge and run of one side: a VCO whose frequency is f0 (1 + drift t + pull lag) from each
    hold to the next, lag being the crossing after the hold nearest zero less the hold. Both sides share
    the VCO's phase up to their first hold."""
    first = bench.PULL_PAUSE + bench.PULL_LEAD - side * bench.PULL_SPAN
    holds = first + delay + np.arange(bench.PULL_PERIODS + 1) * bench.T_REF
    start = bench.PULL_PAUSE + bench.PULL_LEAD + delay
    phases = [(holds[0] - start - zero) * f0]
    rates = []
    for index, hold in enumerate(holds[:-1]):
        rate = rates[-1] if rates else f0
        crossing = hold + (round(phases[-1] + zero * rate) - phases[-1]) / rate
        rates.append(f0 * (1 + drift * (hold - start) + pull * (crossing - hold)))
        phases.append(phases[-1] + rates[-1] * (holds[index + 1] - hold))
    rates.append(rates[-1])
    time = np.arange(holds[0] - 2e-9, holds[-1] + 1e-9, 1e-12)
    segment = np.clip(np.searchsorted(holds, time, side="right") - 1, 0, holds.size - 1)
    phase = np.array(phases)[segment] + np.array(rates)[segment] * (time - holds[segment])
    strobe = np.full_like(time, 1.8)
    for hold in holds:
        strobe[(time >= hold) & (time < hold + 0.3e-9)] = 0.0
    return first, {"time": time, "vdiff": np.sin(2 * np.pi * phase), "strb": strobe}


@pytest.mark.parametrize("pull, drift", [(-4.3e6, 0.0), (7.6e6, 2e3), (0.9e6, -3e3)])
def test_pull_figures_recover_the_pull(pull, drift):
    zero = 40e-12
    early, late = (bench.pull_periods(*pull_run(pull, side, drift, zero), 1.8, zero) for side in bench.PULL_SIDES)
    found, lags, _ = bench.pull_figures(early, late, 3.2e9)
    assert found == pytest.approx(pull, rel=0.03)
    assert lags[0] - zero == pytest.approx(-bench.PULL_SPAN / 2, abs=5e-12)
    assert lags[1] - zero == pytest.approx(bench.PULL_SPAN / 2, abs=5e-12)


def test_pull_lags_about_a_zero_near_half_a_period_do_not_wrap():
    zero = 150e-12
    early, late = (bench.pull_periods(*pull_run(-4.3e6, side, 0.0, zero), 1.8, zero) for side in bench.PULL_SIDES)
    assert np.all(np.abs(np.concatenate([early[:, 1], late[:, 1]]) - zero) < 40e-12)
    assert bench.pull_figures(early, late, 3.2e9)[0] == pytest.approx(-4.3e6, rel=0.03)


def test_pull_figures_refuse_swapped_or_equal_sides():
    early, late = (bench.pull_periods(*pull_run(1e6, side), 1.8, 40e-12) for side in bench.PULL_SIDES)
    with pytest.raises(bench.BenchError):
        bench.pull_figures(late, early, 3.2e9)
    with pytest.raises(bench.BenchError):
        bench.pull_figures(early, early, 3.2e9)


def test_pull_periods_need_every_hold():
    first, data = pull_run(1e6, 0.5)
    data["strb"][data["time"] > first + 2 * bench.T_REF] = 1.8
    with pytest.raises(bench.BenchError):
        bench.pull_periods(first, data, 1.8, 40e-12)


@pytest.mark.parametrize("vlock, levels", [(0.79, ("lo", "mid")), (0.95, ("mid", "hi")), (0.3, ("lo", "mid")),
                                           (1.5, ("mid", "hi"))])
def test_pump_runs_at_the_levels_either_side_of_the_lock_point(vlock, levels):
    assert bench.pump_vctrl(vlock) == levels
