# ============================================================================
# test_sampler_load.py  known answers of the sampler load bench's checks
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sampler_load  # noqa: E402

T_REF = sampler_load.bench.T_REF
EDGE = sampler_load.bench.REF_EDGE / 2
KVCO = 105e6


# ----------------------------------------------------------------------------
# Check pauses
# ----------------------------------------------------------------------------

def test_pause_ends_the_check_cycles_in_a_low_half():
    tdref = 12.3e-9
    first = tdref + EDGE + T_REF
    pause = sampler_load.check_pause(tdref, 15e-9)
    assert pause == pytest.approx(first + (sampler_load.CHECK_CYCLES + 1) * T_REF - T_REF / 4)
    last = sampler_load.bench.edge_after(tdref, pause - T_REF)
    assert last == pytest.approx(first + sampler_load.CHECK_CYCLES * T_REF)


def test_pause_follows_a_moved_reference():
    assert sampler_load.check_pause(12.3e-9 + 40e-12, 15e-9) - sampler_load.check_pause(12.3e-9, 15e-9) == \
        pytest.approx(40e-12)


# ----------------------------------------------------------------------------
# Correction gain
# ----------------------------------------------------------------------------

def test_gain_is_the_secant_through_two_checks_in_either_order():
    rising = ((0.90, -100e-6), (0.91, 200e-6))
    assert sampler_load.correction_gain(KVCO, *rising) == pytest.approx(96e6)
    assert sampler_load.correction_gain(KVCO, *rising[::-1]) == pytest.approx(96e6)


def test_gain_falls_back_on_kvco():
    assert sampler_load.correction_gain(KVCO, None, (0.90, 50e-6)) == KVCO
    assert sampler_load.correction_gain(KVCO, (0.9000, 10e-6), (0.9004, 40e-6)) == KVCO
    assert sampler_load.correction_gain(KVCO, (0.90, 200e-6), (0.91, -100e-6)) == KVCO
    assert sampler_load.correction_gain(KVCO, (0.90, 0.0), (0.91, 700e-6)) == KVCO
