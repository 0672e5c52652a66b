# ============================================================================
# test_sequences.py  handover, parked and slip sequences on the model's sequencer
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from model import sequences
from model.loop import helper_flagged, helper_pulse_width
from model.params import nominal, rtl_constants
from model.sequencer import ACQUIRE, FAILED, LOCKED, SEARCH, SETTLE, Sequencer

CONSTANTS = rtl_constants()


@pytest.fixture(scope="module")
def params():
    # Four times the first cut's pump limit takes the helper's burst off the filter within a window
    base = nominal()
    return replace(base, pump_charge_max=4 * base.pump_charge_max)


@pytest.fixture(scope="module")
def band(params):
    return params.nearest_band()


@pytest.fixture(scope="module")
def start(params, band):
    return sequences.locked_run(params, dict(CONSTANTS, LOSS_FLAGGED_WINDOWS=3), band)


@pytest.fixture(scope="module")
def slips(params, band):
    found = {}

    def run(loss):
        if loss not in found:
            constants = dict(CONSTANTS, LOSS_FLAGGED_WINDOWS=loss)
            locked = sequences.locked_run(params, constants, band)
            found[loss] = [sequences.slip(locked, params, direction, delay, f"{direction:+d} at {delay}")
                           for direction in (1, -1) for delay in sequences.slip_delays(constants)]
        return found[loss]
    return run


# ----------------------------------------------------------------------------
# Handover
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share", [-0.95, 0.0, 0.95])
def test_handover_from_inside_the_dead_zone_locks(params, band, share):
    vlock = sequences.lock_vctrl(params, band)
    case = sequences.handover(params, CONSTANTS, band, "on frequency", vctrl=vlock,
                              helper_error_s=share * params.dead_zone_s)
    assert case.passed, case.fault()
    assert case.locked_s < 2e-6


def test_handover_with_no_dead_zone_ends_in_cal_fail(params, band):
    always = replace(params, dead_zone_s=0.0, flag_margin_up_s=0.0, flag_margin_down_s=0.0)
    case = sequences.handover(always, CONSTANTS, band, "no dead zone")
    assert not case.passed and case.cal_fail
    assert case.fault() == "CAL_FAIL on a reference inside the bands"


def test_handover_starts_at_the_given_helper_error(params, band):
    vlock = sequences.lock_vctrl(params, band)
    run = sequences.Run(params, CONSTANTS, band, vctrl=vlock, phase_s=30e-12 - params.helper_offset_s)
    run.step()
    assert run.cycles[0].helper_error_s == pytest.approx(30e-12, abs=0.5e-12)


# ----------------------------------------------------------------------------
# Starts parked ahead of the pump
# ----------------------------------------------------------------------------

def test_park_bands_lie_between_the_flag_and_the_least_pulse(params):
    up = replace(params, flag_margin_up_s=10e-12, min_pulse_up_s=40e-12, flag_margin_down_s=30e-12,
                 min_pulse_down_s=20e-12)
    down = replace(params, flag_margin_up_s=40e-12, min_pulse_up_s=10e-12, flag_margin_down_s=20e-12,
                   min_pulse_down_s=30e-12)
    assert sequences.park_bands(up) == [pytest.approx((90e-12, 120e-12))]
    assert sequences.park_bands(down) == [pytest.approx((-110e-12, -100e-12))]
    assert sequences.park_bands(replace(params, flag_margin_up_s=20e-12, flag_margin_down_s=20e-12)) == []


@pytest.mark.parametrize("margins", [(10e-12, 40e-12, 20e-12, 20e-12), (20e-12, 20e-12, 5e-12, 30e-12)])
def test_park_band_middle_flags_without_a_pulse(params, margins):
    up, least_up, down, least_down = margins
    parked = replace(params, flag_margin_up_s=up, min_pulse_up_s=least_up, flag_margin_down_s=down,
                     min_pulse_down_s=least_down)
    (low, high), = sequences.park_bands(parked)
    middle = (low + high) / 2
    assert helper_flagged(parked, middle) and helper_pulse_width(parked, middle) == 0.0
    assert helper_pulse_width(parked, high + 1e-12 if middle > 0 else low - 1e-12) != 0.0
    assert not helper_flagged(parked, low - 1e-12 if middle > 0 else high + 1e-12)


@pytest.fixture(scope="module")
def parked(params):
    return replace(params, flag_margin_up_s=10e-12, min_pulse_up_s=40e-12)


def test_parked_start_hands_over_at_the_first_expiry(parked, band):
    vlock = sequences.lock_vctrl(parked, band)
    case = sequences.handover(parked, CONSTANTS, band, "parked", vctrl=vlock, helper_error_s=105e-12)
    limit_s = CONSTANTS["ACQUIRE_LIMIT_CYCLES"] * 2 / parked.f_ref
    assert case.passed, case.fault()
    assert case.forced
    assert limit_s < case.locked_s < limit_s + 2e-6


def test_parked_starts_are_in_the_sequences(parked, band):
    handovers, slips = sequences.run_sequences(parked, CONSTANTS, band)
    cases = [case for case in handovers if case.parked]
    assert [case.name for case in cases] == ["parked on frequency at +105.0 ps"]
    figures = sequences.figures(handovers, slips, CONSTANTS)
    assert figures["parked_starts"] == 1 and figures["forced_handovers"] >= 1
    assert figures["sequence_lock_us_max"] == pytest.approx(cases[0].locked_s * 1e6)
    assert figures["sequence_lock_us_max"] > 20


# ----------------------------------------------------------------------------
# Sequencer against the RTL's rules, on a flag given cycle by cycle
# ----------------------------------------------------------------------------

def clocked(sequencer, flags):
    """States after each logic edge, with HELPER_FLAG given for each cycle's two periods."""
    states = []
    for flag in flags:
        sequencer.analog(flag)
        sequencer.analog(flag)
        sequencer.clock()
        states.append(sequencer.state)
    return states


def entries(states, state):
    return [index for index, now in enumerate(states) if now == state and (index == 0 or states[index - 1] != state)]


def test_never_quiet_helper_runs_the_whole_bound():
    sequencer = Sequencer(CONSTANTS)
    limit = CONSTANTS["ACQUIRE_LIMIT_CYCLES"]
    states = clocked(sequencer, [True] * sequencer.bound_cycles)
    search = sequencer.search_cycles

    # Edges from the first FLL_EN edge, whose timer already reads one. The forced handover starts a
    # second bound, in which the flagged windows send the sequence back to ACQUIRE.
    forced = limit - 2
    search_at = forced + limit
    again = search_at + search
    assert entries(states, SETTLE) == [forced, again + limit]
    assert entries(states, SEARCH) == [search_at]
    acquire = entries(states, ACQUIRE)
    assert acquire[0] == 0 and acquire[2] == again and len(acquire) == 4
    loss_cycles = (CONSTANTS["LOSS_FLAGGED_WINDOWS"] + 1) * CONSTANTS["LOCK_WINDOW_CYCLES"]
    assert forced < acquire[1] <= forced + loss_cycles
    assert again + limit < acquire[3] <= again + limit + loss_cycles
    assert entries(states, FAILED) == [again + 2 * limit]
    assert sequencer.cal_fail and sequencer.preset and not sequencer.fll_en
    assert search == 4 * (CONSTANTS["COUNT_WINDOW_CYCLES"] + 8)


def test_search_holds_vctrl_with_the_helper_off():
    sequencer = Sequencer(CONSTANTS)
    limit = CONSTANTS["ACQUIRE_LIMIT_CYCLES"]
    clocked(sequencer, [True] * (2 * limit + 8))
    assert sequencer.state == SEARCH
    assert sequencer.preset and not sequencer.fll_en and not sequencer.sspd_en and sequencer.flag_clr
    assert not sequencer.cal_fail


def locked_sequencer(cycles=200):
    sequencer = Sequencer(CONSTANTS)
    states = clocked(sequencer, [False] * cycles)
    assert states[-1] == LOCKED and sequencer.clk_ready
    return sequencer


def test_timer_restarts_on_a_loss_after_a_long_lock():
    limit = CONSTANTS["ACQUIRE_LIMIT_CYCLES"]
    window = CONSTANTS["LOCK_WINDOW_CYCLES"]
    sequencer = locked_sequencer(limit + 500)
    flagged = CONSTANTS["LOSS_FLAGGED_WINDOWS"] * window + window
    states = clocked(sequencer, [True] * flagged + [False] * 20 * window)
    lost = entries(states, ACQUIRE)
    assert len(lost) == 1
    assert SETTLE in states[lost[0]:] and states[-1] == LOCKED
    assert FAILED not in states and SEARCH not in states and not sequencer.forced


@pytest.mark.parametrize("cycle", range(16))
def test_ready_falls_on_the_third_edge_after_the_flag(cycle):
    window = CONSTANTS["LOCK_WINDOW_CYCLES"]
    sequencer = locked_sequencer()
    while sequencer.phase != cycle % window:
        clocked(sequencer, [False])

    # A flag raised while FLAG_CLR is high is lost, as in the PFD
    lost = sequencer.flag_clr
    ready = []
    for flag in [True] + [False] * 4 * window:
        sequencer.analog(flag)
        sequencer.analog(False)
        sequencer.clock()
        ready.append(sequencer.clk_ready)
    if lost:
        assert all(ready)
        return
    assert ready[:2] == [True, True] and not ready[2]
    back = ready.index(True, 2)

    # Back on the edge after the verdict of the first window that follows the flagged one
    assert window < back <= 2 * window + 3
    assert all(ready[back:])


# ----------------------------------------------------------------------------
# One-period slips
# ----------------------------------------------------------------------------

def test_locked_start_is_ready(start):
    assert start.sequencer.state == LOCKED and start.sequencer.clk_ready
    assert not start.sequencer.slip


def test_slip_falls_at_its_delay_into_the_window(params, start):
    case = sequences.slip(start, params, 1, 6, "late at 6")
    assert case.first_burst_periods > 0
    assert case.delay_cycles == 6


def test_slips_held_with_a_loss_count_above_the_bursts(slips):
    cases = slips(3)
    assert len(cases) == 2 * sequences.SLIP_DELAYS
    for case in cases:
        assert case.passed, f"{case.name}: {case.fault()}"
        assert case.ready_dropped and case.ready_back and case.slip_bit
    assert max(case.flagged_windows_max for case in cases) <= 2


def test_a_loss_count_of_one_loses_every_slip(slips):
    cases = slips(1)
    assert all(not case.passed and "LOCKED fell" in case.fault() for case in cases)


def test_bursts_do_not_depend_on_the_loss_count(slips):
    held = slips(3)
    lost = slips(1)
    assert [case.verdicts for case in held] == [case.verdicts for case in lost]
    assert [case.peak_error_s for case in held] == [case.peak_error_s for case in lost]


def test_slip_late_in_a_window_flags_two_windows(params, start):
    early = sequences.slip(start, params, 1, 0, "late at 0")
    late = sequences.slip(start, params, 1, 14, "late at 14")
    assert early.flagged_windows_max == 1
    assert late.flagged_windows_max == 2


def test_first_burst_is_the_helper_pulling_one_period_back(params, start):
    case = sequences.slip(start, params, 1, 0, "late at 0")
    t_vco = 1 / params.f_target

    # About 0.8 mA for a few hundred picoseconds a period moves the VCO back by T_vco in 20 periods
    assert 10 <= case.first_burst_periods <= 30
    assert 0 < case.peak_error_s < t_vco / 2


def test_weak_pump_limit_gives_a_second_burst(params, start, band):
    weak = nominal()
    locked = sequences.locked_run(weak, CONSTANTS, band)
    strong = sequences.slip(start, params, 1, 0, "strong")
    case = sequences.slip(locked, weak, 1, 0, "weak")
    assert case.peak_error_s > strong.peak_error_s
    assert case.second_burst_after > case.first_burst_periods
    assert case.flagged_windows_max > strong.flagged_windows_max


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def test_summary_counts_failures(params, band):
    constants = dict(CONSTANTS, LOSS_FLAGGED_WINDOWS=2)
    handovers, cases = sequences.run_sequences(params, constants, band)
    figures = sequences.figures(handovers, cases, constants)
    failed = [case for case in handovers + cases if not case.passed]
    assert figures["sequences"] == len(handovers) + len(cases) == 10 + 2 * sequences.SLIP_DELAYS
    assert figures["parked_starts"] == 0
    assert figures["failed_sequences"] == len(failed) > 0
    assert figures["slip_flagged_windows_max"] == 2
    assert np.isfinite(figures["slip_peak_error_ps"])
    assert figures["loss_flagged_windows"] == 2
    lines = sequences.summary(handovers, cases, constants)
    assert sum(line.startswith("failed sequence:") for line in lines) == len(failed)
    assert any(line == f"failed_sequences = {len(failed)}" for line in lines)
