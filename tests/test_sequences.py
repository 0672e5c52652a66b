# ============================================================================
# test_sequences.py  handover and slip sequences on the model's sequencer
# ============================================================================

from dataclasses import replace

import numpy as np
import pytest

from model import sequences
from model.params import nominal, rtl_constants
from model.sequencer import LOCKED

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


def test_handover_with_no_dead_zone_never_locks(params, band):
    always = replace(params, dead_zone_s=0.0, flag_margin_up_s=0.0, flag_margin_down_s=0.0)
    case = sequences.handover(always, CONSTANTS, band, "no dead zone")
    assert not case.passed and case.fault() == "never LOCKED"


def test_handover_starts_at_the_given_helper_error(params, band):
    vlock = sequences.lock_vctrl(params, band)
    run = sequences.Run(params, CONSTANTS, band, vctrl=vlock, phase_s=30e-12 - params.helper_offset_s)
    run.step()
    assert run.cycles[0].helper_error_s == pytest.approx(30e-12, abs=0.5e-12)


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
    assert figures["failed_sequences"] == len(failed) > 0
    assert figures["slip_flagged_windows_max"] == 2
    assert np.isfinite(figures["slip_peak_error_ps"])
    assert figures["loss_flagged_windows"] == 2
    lines = sequences.summary(handovers, cases, constants)
    assert sum(line.startswith("failed sequence:") for line in lines) == len(failed)
    assert any(line == f"failed_sequences = {len(failed)}" for line in lines)
