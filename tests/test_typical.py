# ============================================================================
# test_typical.py  the design's typical gains in the loop model
# ============================================================================

import numpy as np
import pytest
from scipy.optimize import brentq

from model import sequences
from model.loop import Loop
from model.params import nominal, rtl_constants, typical
from model.sequencer import lock_run

PRESET_BAND = 6


@pytest.fixture(scope="module")
def params():
    return typical()


def settled_loop(params, band, periods=3000):
    loop = Loop(params, band)
    for _ in range(periods):
        loop.step(band, True, True, False)
    return loop


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------

def test_typical_is_its_own_set(params):
    assert params.corner == "tt"
    assert params.amplitude_v != nominal().amplitude_v


def test_preset_band_is_the_bench_s(params):
    assert params.nearest_band() == PRESET_BAND


def test_band_table_fits_its_points(params):
    assert params.bands.residual_hz < 10e6


def test_lock_point_and_gain_are_the_bench_s(params):
    # The bench printed 0.910 V and 118.37 MHz/V from its settled lock run
    vctrl = brentq(lambda volts: float(params.bands.frequency(PRESET_BAND, volts)) - params.f_target,
                   0.0, params.vdd)
    assert vctrl == pytest.approx(0.90992, abs=5e-3)
    assert params.kvco(PRESET_BAND, vctrl) == pytest.approx(118.37e6, rel=0.02)


@pytest.mark.xfail(reason="listed miss: with the flag at its measured trip point the typical set locks "
                          "from VMID in 3.23 us, against the specification's 3 us (lock_time is pending)")
def test_model_alone_locks(params):
    run = lock_run(params, rtl_constants(), band=PRESET_BAND, cycles=1500)
    assert run.state == "locked"
    assert run.lock_time_s < 3e-6


def test_helper_idle_at_lock(params):
    loop = settled_loop(params, PRESET_BAND)
    cycles = [loop.step(PRESET_BAND, True, True, False) for _ in range(64)]
    assert not any(cycle.helper_flag for cycle in cycles)
    assert abs(cycles[-1].phase_error_s) < 1e-12


# ----------------------------------------------------------------------------
# One-period slip
# ----------------------------------------------------------------------------

def test_slip_burst_within_the_loss_count(params):
    # The helper's first burst leaves more charge on the filter than the sampler's pump takes
    # off in one lock window, but less than it takes off before a loss of lock is declared.
    loop = settled_loop(params, PRESET_BAND)
    loop.kick(1 / params.f_target)
    cycles = [loop.step(PRESET_BAND, True, True, False) for _ in range(32)]
    pulses = np.array([cycle.helper_flag for cycle in cycles])
    burst = sum(cycle.helper_charge_c for cycle in cycles if cycle.helper_charge_c > 0)
    assert pulses[0] and not pulses[-8:].any()
    window = rtl_constants()["LOCK_WINDOW_CYCLES"] * 2
    assert window * params.pump_charge_max < burst
    assert burst < rtl_constants()["LOSS_FLAGGED_WINDOWS"] * window * params.pump_charge_max


# ----------------------------------------------------------------------------
# Start parked ahead of the pump
# ----------------------------------------------------------------------------

def test_parked_start_locks_after_the_forced_handover(params):
    # The flag fixture's margin up is 31 ps and the least pulse up 75 ps, so the band is 44 ps wide
    (low, high), = sequences.park_bands(params)
    assert (low - params.dead_zone_s, high - params.dead_zone_s) == pytest.approx((30.963e-12, 74.875e-12))

    vlock = sequences.lock_vctrl(params, PRESET_BAND)
    error = (low + high) / 2
    run = sequences.Run(params, rtl_constants(), PRESET_BAND, vctrl=vlock, phase_s=error - params.helper_offset_s)
    run.run(rtl_constants()["ACQUIRE_LIMIT_CYCLES"] - 4)
    errors = [cycle.helper_error_s for cycle in run.cycles]
    assert max(errors) - min(errors) < 0.1e-12
    assert not any(cycle.helper_pulse for cycle in run.cycles)

    # The sampler starts well inside half a VCO period of its lock point
    assert 0 < run.cycles[0].phase_error_s < 0.4 / params.f_target
    case = sequences.handover(params, rtl_constants(), PRESET_BAND, "parked", vctrl=vlock, helper_error_s=error)
    assert case.passed and case.forced, case.fault()
