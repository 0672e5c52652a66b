# ============================================================================
# test_model.py  known answers of the loop model
# ============================================================================

import math
from pathlib import Path

import control
import numpy as np
import pytest

from model import compare, linear, loop
from model.loop import Loop
from model.params import BandTable, ParameterError, nominal, rtl_constants
from model.sequencer import FAILED, Sequencer, lock_run

CASES = Path(__file__).resolve().parent / "cases"
BAND = 8


@pytest.fixture(scope="module")
def params():
    return nominal()


@pytest.fixture(scope="module")
def vlock(params):
    return compare.lock_vctrl(params, BAND)


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------

def test_small_step_follows_the_sampled_linear_loop(params, vlock):
    start = 1e-12
    model = Loop(params, BAND, vctrl=vlock, phase_s=start)
    lag = np.array([model.step(BAND, False, True, False).phase_error_s for _ in range(200)])
    system = linear.sampled_closed_loop(params, BAND, vlock)
    _, expected = control.initial_response(system, T=np.arange(200) / params.f_ref,
                                           X0=[0.0, 0.0, start * params.f_target, 0.0, start * params.f_target])
    assert np.max(np.abs(lag * params.f_target - expected)) < 0.01 * start * params.f_target


def test_crossover_and_margin_of_the_nominal_loop(params, vlock):
    crossover, margin = linear.margins(params, BAND, vlock)
    # 12 uA/rad into 4 kOhm and 81 MHz/V gives about 3.7 MHz; zero at 1 MHz and pole at 17 MHz
    assert 3.3e6 < crossover < 4.1e6
    assert 58 < margin < 67


def test_doubled_pump_gain_doubles_the_crossover_roughly(params, vlock):
    from dataclasses import replace
    stronger = replace(params, pump_charge_per_volt=2 * params.pump_charge_per_volt)
    base, _ = linear.margins(params, BAND, vlock)
    doubled, _ = linear.margins(stronger, BAND, vlock)
    assert 1.6 < doubled / base < 2.4


def test_margins_agree_with_python_control_on_the_plain_loop(params, vlock):
    s = control.tf("s")
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    plain = linear.detector_gain(params) * impedance * 2 * math.pi * params.kvco(BAND, vlock) / s
    _, margin, _, crossover = control.margin(plain)
    found = linear.margins(params, BAND, vlock)
    assert found[0] == pytest.approx(crossover / (2 * math.pi), rel=1e-4)
    assert found[1] == pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("change, lower", [
    ({"pull_per_s": -4.3e6}, True),
    ({"pull_per_s": 7.6e6}, False),
    ({"kvco_lag_fraction": 0.25, "kvco_lag_s": 12e-9}, True),
    ({"pump_memory": 0.5}, True),
])
def test_each_lag_moves_the_margin_its_own_way(params, vlock, change, lower):
    from dataclasses import replace
    base = linear.margins(params, BAND, vlock)[1]
    moved = linear.margins(replace(params, **change), BAND, vlock)[1]
    assert (moved < base - 2) if lower else (moved > base + 2)


@pytest.mark.parametrize("change", [
    {"pull_per_s": -4.3e6},
    {"kvco_lag_fraction": 0.25, "kvco_lag_s": 12e-9},
    {"kvco_lag_fraction": 0.2, "kvco_lag_s": 9.0e-9},
    {"pump_memory": 0.45},
    {"pull_per_s": 7.6e6, "kvco_lag_fraction": 0.2, "kvco_lag_s": 15e-9, "pump_memory": 0.3},
])
def test_full_model_follows_its_sampled_linear_form(params, vlock, change):
    from dataclasses import replace
    full = replace(params, **change)
    start = 1e-12
    model = Loop(full, BAND, vctrl=vlock, phase_s=start)
    lag = np.array([model.step(BAND, False, True, False).phase_error_s for _ in range(200)])
    system = linear.sampled_closed_loop(full, BAND, vlock)
    x0 = [0.0, 0.0, start * full.f_target, 0.0, start * full.f_target]
    _, expected = control.initial_response(system, T=np.arange(200) / full.f_ref, X0=x0)
    assert np.max(np.abs(lag * full.f_target - expected)) < 0.01 * start * full.f_target


# ----------------------------------------------------------------------------
# Detectors
# ----------------------------------------------------------------------------

def test_dead_zone_passes_only_the_excess(params):
    dead = params.dead_zone_s
    assert loop.helper_pulse_width(params, 0.9 * dead) == 0.0
    assert loop.helper_pulse_width(params, -0.9 * dead) == 0.0
    assert loop.helper_pulse_width(params, dead + 30e-12) == pytest.approx(30e-12)
    assert loop.helper_pulse_width(params, -dead - 50e-12) == pytest.approx(-50e-12)


def test_pulses_below_the_least_width_vanish(params):
    from dataclasses import replace
    pfd = replace(params, min_pulse_up_s=30e-12, min_pulse_down_s=10e-12)
    dead = params.dead_zone_s
    assert loop.helper_pulse_width(pfd, dead + 20e-12) == 0.0
    assert loop.helper_pulse_width(pfd, dead + 40e-12) == pytest.approx(40e-12)
    assert loop.helper_pulse_width(pfd, -dead - 20e-12) == pytest.approx(-20e-12)
    assert loop.helper_pulse_width(pfd, -dead - 5e-12) == 0.0


@pytest.mark.parametrize("lag_s, pulse", [(0.0, False), (60e-12, False), (-80e-12, False),
                                          (150e-12, True), (-120e-12, True)])
def test_helper_flag_only_outside_the_dead_zone(params, vlock, lag_s, pulse):
    # o is 10 ps and D 80 ps: the window spans -90 to +70 ps of lag
    model = Loop(params, BAND, vctrl=vlock, phase_s=lag_s)
    cycle = model.step(BAND, True, False, False)
    assert cycle.helper_pulse is pulse
    assert (cycle.helper_charge_c != 0.0) is pulse


def test_flag_trips_at_its_margins_past_the_dead_zone(params):
    from dataclasses import replace
    edge = replace(params, flag_margin_up_s=0.0, flag_margin_down_s=0.0)
    pfd = replace(params, flag_margin_up_s=30e-12, flag_margin_down_s=10e-12)
    dead = params.dead_zone_s
    assert loop.helper_flagged(edge, dead + 1e-12) and loop.helper_flagged(edge, -dead - 1e-12)
    assert not loop.helper_flagged(edge, 0.99 * dead) and not loop.helper_flagged(edge, -0.99 * dead)
    assert not loop.helper_flagged(pfd, dead + 25e-12) and loop.helper_flagged(pfd, dead + 35e-12)
    assert not loop.helper_flagged(pfd, -dead - 5e-12) and loop.helper_flagged(pfd, -dead - 15e-12)


def test_a_runt_sets_the_flag_without_pumping(params, vlock):
    # o is 10 ps, D 80 ps and the least pulse 20 ps: a lag of 80 ps is 10 ps into the runts
    from dataclasses import replace
    pfd = replace(params, flag_margin_up_s=0.0)
    model = Loop(pfd, BAND, vctrl=vlock, phase_s=80e-12)
    cycle = model.step(BAND, True, False, False)
    assert cycle.helper_flag and not cycle.helper_pulse
    assert cycle.helper_charge_c == 0.0


def test_helper_pulls_a_late_vco_up_and_an_early_one_down(params, vlock):
    late = Loop(params, BAND, vctrl=vlock, phase_s=500e-12)
    early = Loop(params, BAND, vctrl=vlock, phase_s=-500e-12)
    up = late.step(BAND, True, False, False)
    down = early.step(BAND, True, False, False)
    assert up.helper_charge_c == pytest.approx(params.icp_up * (510e-12 - params.dead_zone_s), rel=0.02)
    assert down.helper_charge_c == pytest.approx(-params.icp_down * (490e-12 - params.dead_zone_s), rel=0.02)
    assert late.v2 > vlock > early.v2


def test_helper_pump_loses_its_turn_on_width(params):
    from dataclasses import replace
    slow = replace(params, lost_up_s=100e-12, lost_down_s=-10e-12)
    assert loop.helper_charge(slow, 80e-12) == 0.0
    assert loop.helper_charge(slow, 150e-12) == pytest.approx(params.icp_up * 50e-12)
    assert loop.helper_charge(slow, -40e-12) == pytest.approx(-params.icp_down * 50e-12)
    assert loop.helper_charge(slow, 0.0) == 0.0


def test_helper_pump_waits_for_fll_en(params, vlock):
    model = Loop(params, BAND, vctrl=vlock, phase_s=500e-12)
    cycle = model.step(BAND, False, False, False)
    assert cycle.helper_pulse and cycle.helper_charge_c == 0.0


@pytest.mark.parametrize("fraction", [0.05, 0.2])
def test_sampler_is_sinusoidal_with_the_right_sign(params, vlock, fraction):
    t_vco = 1 / params.f_target
    charges = {}
    for sign in (1, -1):
        model = Loop(params, BAND, vctrl=vlock, phase_s=sign * fraction * t_vco)
        charges[sign] = model.step(BAND, False, True, False).sampler_charge_c
    expected = loop.pump_charge(params, params.amplitude_v * math.sin(2 * math.pi * fraction))
    assert charges[1] == pytest.approx(expected, rel=1e-3)
    assert charges[-1] == pytest.approx(-expected, rel=1e-3)
    assert charges[1] > 0


def test_sampler_locks_to_the_zero_crossing_one_period_away(params, vlock):
    t_vco = 1 / params.f_target
    model = Loop(params, BAND, vctrl=vlock, phase_s=0.6 * t_vco)
    for _ in range(600):
        cycle = model.step(BAND, False, True, False)
    assert abs(cycle.phase_error_s) < 0.1e-12
    assert model.lag_cycles == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("pull", [-4.3e6, 7.6e6])
def test_pull_moves_a_late_free_vco_by_its_slope(params, vlock, pull):
    from dataclasses import replace
    pulled = replace(params, pull_per_s=pull)
    lag = 10e-12
    free = Loop(params, BAND, vctrl=vlock, phase_s=lag).step(BAND, False, False, False).f_vco_hz
    moved = Loop(pulled, BAND, vctrl=vlock, phase_s=lag).step(BAND, False, False, False).f_vco_hz
    assert (moved / free - 1) / lag == pytest.approx(pull, rel=0.01)


def test_lagging_kvco_follows_a_vctrl_step_late(params, vlock):
    from dataclasses import replace
    share, tau = 0.25, 10e-9
    late = replace(params, kvco_lag_fraction=share, kvco_lag_s=tau)
    model = Loop(late, BAND, vctrl=vlock)
    model.v1 = model.v2 = vlock + 0.1
    first = model.step(BAND, False, False, False).f_vco_hz
    settled = float(params.bands.frequency(BAND, vlock + 0.1))
    before = float(params.bands.frequency(BAND, vlock))
    period = 1 / params.f_ref
    mean_lag = tau / period * (1 - math.exp(-period / tau))
    assert (settled - first) / (settled - before) == pytest.approx(share * mean_lag, rel=0.03)
    for _ in range(40):
        last = model.step(BAND, False, False, False).f_vco_hz
    assert last == pytest.approx(settled, rel=1e-7)


def test_pump_keeps_its_share_of_the_last_held_voltage(params, vlock):
    from dataclasses import replace
    memory = replace(params, pump_memory=0.4)
    lag = 20e-12
    charge = Loop(memory, BAND, vctrl=vlock, phase_s=lag, previous_phase_s=0.0).step(BAND, False, True, False)
    held = loop.held_voltage(params, lag * params.f_target)
    assert charge.sampler_charge_c == pytest.approx(loop.pump_charge(params, 0.6 * held), rel=1e-3)
    again = Loop(memory, BAND, vctrl=vlock, phase_s=lag).step(BAND, False, True, False)
    assert again.sampler_charge_c == pytest.approx(loop.pump_charge(params, held), rel=1e-3)


def test_pump_charge_is_linear_then_limited(params):
    small = loop.pump_charge(params, 1e-3)
    assert small == pytest.approx(params.pump_charge_per_volt * 1e-3, rel=1e-3)
    assert loop.pump_charge(params, 10.0) == pytest.approx(params.pump_charge_max, rel=1e-3)


def test_preset_holds_vmid(params):
    model = Loop(params, BAND, vctrl=1.3, phase_s=400e-12)
    model.step(BAND, True, True, True)
    assert model.v1 == model.v2 == params.vmid


def test_kick_of_one_period_moves_to_the_next_lock_point(params, vlock):
    model = Loop(params, BAND, vctrl=vlock)
    before = model.step(BAND, False, True, False)
    model.kick(1 / params.f_target)
    after = model.step(BAND, False, True, False)
    assert after.phase_error_s == pytest.approx(before.phase_error_s, abs=0.05e-12)
    assert after.helper_error_s - before.helper_error_s == pytest.approx(1 / params.f_target, rel=1e-3)


def test_reference_outside_every_band_never_quiets_the_helper(params):
    model = Loop(params, params.nearest_band(230e6), f_ref=230e6)
    pulses = np.array([model.step(model.band, True, True, False).helper_pulse for _ in range(640)])
    assert np.all(pulses[-320:].reshape(-1, 32).any(axis=1))
    assert model.v2 == pytest.approx(params.vdd, abs=0.01)


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------

def test_band_table_recovers_a_tank():
    inductance = 2e-9

    def tank(band, volts):
        return 1 / (2 * np.pi * np.sqrt(inductance * (1.2e-12 + 25e-15 * band - 60e-15 * volts)))

    table = BandTable([(band, volts, tank(band, volts)) for band in (0, 15) for volts in (0.4, 0.9, 1.4)]
                      + [(6, 0.9, tank(6, 0.9))])
    assert table.frequency(11, 0.65) == pytest.approx(tank(11, 0.65), rel=1e-3)
    assert table.frequency(3, 0.9) > table.frequency(4, 0.9)
    assert table.kvco(11, 0.9) > 0


def test_band_table_merges_nearby_vctrl_values():
    # measured VCTRL differs by a few millivolts from point to point
    points = [(7, 0.899, 3.173e9), (7, 0.412, 3.140e9), (7, 1.387, 3.211e9),
              (0, 0.901, 3.443e9), (3, 0.902, 3.319e9), (11, 0.898, 3.045e9), (15, 0.900, 2.930e9)]
    table = BandTable(points)
    assert table.grid.size == 3
    assert table.residual_hz < 2e6
    assert table.kvco(7, 0.6) == pytest.approx((3.173e9 - 3.140e9) / (0.899 - 0.412), rel=0.05)


def test_band_table_reads_the_slope_between_its_levels():
    # varactor steepest at 0.75 V, as the core's is
    inductance = 2e-9

    def tank(volts):
        return 1 / (2 * np.pi * np.sqrt(inductance * (1.24e-12 - 30e-15 * np.tanh((volts - 0.75) / 0.35))))

    levels = (0.4, 0.65, 0.9, 1.15, 1.4)
    table = BandTable([(7, volts, tank(volts)) for volts in levels])
    exact = (tank(0.931) - tank(0.929)) / 2e-3
    chord = (tank(1.15) - tank(0.9)) / 0.25
    assert table.kvco(7, 0.93) == pytest.approx(exact, rel=0.03)
    assert abs(chord / exact - 1) > 0.1
    beyond = table.frequency(7, 1.6) - table.frequency(7, 1.4)
    assert beyond == pytest.approx(0.2 * table.kvco(7, 1.4), rel=0.01)


def test_pinned_table_meets_its_point_and_slope():
    inductance = 2e-9

    def tank(band, volts):
        return 1 / (2 * np.pi * np.sqrt(inductance * (1.2e-12 + 25e-15 * band - 60e-15 * volts)))

    table = BandTable([(band, volts, tank(band, volts)) for band in (0, 15) for volts in (0.4, 0.9, 1.4)]
                      + [(6, 0.9, tank(6, 0.9))])
    pinned = table.pinned(6, 0.95, 3.2e9, 1.2 * table.kvco(6, 0.95))
    assert pinned.frequency(6, 0.95) == pytest.approx(3.2e9, rel=1e-9)
    assert pinned.kvco(6, 0.95) == pytest.approx(1.2 * table.kvco(6, 0.95), rel=1e-6)
    assert pinned.residual_hz == table.residual_hz
    step = table.frequency(5, 0.95) - table.frequency(6, 0.95)
    assert pinned.frequency(5, 0.95) - pinned.frequency(6, 0.95) == pytest.approx(step, rel=0.05)
    moved = pinned.shifted(1e6)
    assert moved.frequency(6, 0.95) == pytest.approx(3.2e9 + 1e6, rel=1e-9)
    assert moved.kvco(6, 0.95) == pytest.approx(pinned.kvco(6, 0.95), rel=1e-6)


def test_band_table_refuses_a_falling_pin():
    table = BandTable([(7, volts, 3.1e9 + 8e7 * volts) for volts in (0.4, 0.9, 1.4)])
    with pytest.raises(ParameterError):
        table.pinned(7, 0.9, 3.2e9, -1e8)


def test_band_table_refuses_too_few_points():
    with pytest.raises(ParameterError):
        BandTable([(0, 0.9, 3.2e9), (1, 0.9, 3.17e9)])


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameter_file_is_read():
    constants = rtl_constants(CASES / "model_pkg.sv")
    assert constants["LOCK_WINDOW_CYCLES"] == 16
    assert constants["HANDOVER_QUIET_WINDOWS"] == 2
    assert constants["LOCKED_QUIET_WINDOWS"] == 4
    assert constants["ACQUIRE_RETRIES"] == 1


@pytest.mark.parametrize("name", ["model_pkg_garbled.sv", "model_pkg_missing.sv", "no_such_pkg.sv"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ParameterError):
        rtl_constants(CASES / name)


# ----------------------------------------------------------------------------
# Lock sequence
# ----------------------------------------------------------------------------

def test_lock_follows_the_window_counts(params):
    constants = rtl_constants(CASES / "model_pkg.sv")
    run = lock_run(params, constants, band=BAND, start_offset_hz=10e6, start_phase_s=0.0)
    t_window = constants["LOCK_WINDOW_CYCLES"] * 2 / params.f_ref
    quiet = np.flatnonzero(run.helper_flags)[-1] / params.f_ref
    assert run.state == "locked"
    assert quiet + 2 * t_window <= run.handover_s <= quiet + 4 * t_window
    assert run.locked_s - run.handover_s == pytest.approx(4 * t_window, abs=2 / params.f_ref)
    assert abs(run.final_phase_s) < 0.1e-12


def test_fewer_quiet_windows_lock_sooner(params):
    constants = rtl_constants(CASES / "model_pkg.sv")
    shorter = dict(constants, LOCKED_QUIET_WINDOWS=2)
    normal = lock_run(params, constants, band=BAND, start_offset_hz=-10e6)
    quick = lock_run(params, shorter, band=BAND, start_offset_hz=-10e6)
    t_window = constants["LOCK_WINDOW_CYCLES"] * 2 / params.f_ref
    assert normal.locked_s - quick.locked_s == pytest.approx(2 * t_window, abs=2 / params.f_ref)


def test_reference_outside_every_band_never_locks(params):
    constants = rtl_constants(CASES / "model_pkg.sv")
    run = lock_run(params, constants, f_ref=230e6, cycles=2 * Sequencer(constants).bound_cycles)
    assert run.state == "failed" and math.isnan(run.locked_s)


def test_failed_state_presets_vctrl_with_the_helper_off(params):
    constants = rtl_constants(CASES / "model_pkg.sv")
    sequencer = Sequencer(constants)
    loop_model = Loop(params, BAND, vctrl=0.2)
    for _ in range(sequencer.bound_cycles):
        cycle = loop_model.step(BAND, sequencer.fll_en, sequencer.sspd_en, sequencer.preset)
        sequencer.analog(True)
        sequencer.clock()
    assert sequencer.state == FAILED
    assert sequencer.preset and not sequencer.fll_en and not sequencer.sspd_en
    assert cycle.helper_charge_c == 0.0 and loop_model.v2 == pytest.approx(params.vmid)


# ----------------------------------------------------------------------------
# Comparison with transistors
# ----------------------------------------------------------------------------

def test_model_matches_its_own_trajectory(params):
    error, _ = compare.compare(params, BAND, CASES / "model_cycles.txt")
    assert error < 0.1


def test_known_bump_gives_its_share_of_the_step(params):
    # 10 ps added at one cycle of an -80 ps step
    error, _ = compare.compare(params, BAND, CASES / "model_cycles_bump.txt")
    assert error == pytest.approx(12.5, abs=0.2)


def test_error_is_the_largest_difference_in_either_order():
    t_vco = 312.5e-12
    base = -80e-12 * np.exp(-np.arange(200) / 8.0)
    early = base.copy()
    early[3] += 8e-12
    late = base.copy()
    late[30] -= 16e-12
    both = early.copy()
    both[30] -= 16e-12
    assert compare.model_error_pct(early, base, t_vco) == pytest.approx(10.0, abs=0.01)
    assert compare.model_error_pct(late, base, t_vco) == pytest.approx(20.0, abs=0.01)
    assert compare.model_error_pct(both, base, t_vco) == pytest.approx(20.0, abs=0.01)
    assert compare.model_error_pct(base, both, t_vco) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("name", ["model_cycles_garbled.txt", "no_such_cycles.txt"])
def test_bad_trajectory_fails(params, name):
    with pytest.raises(compare.TrajectoryError):
        compare.compare(params, BAND, CASES / name)


def test_mismatched_lengths_fail():
    with pytest.raises(compare.TrajectoryError):
        compare.model_error_pct(np.zeros(40), np.ones(41) * 1e-12, 312.5e-12)
