# ============================================================================
# test_pll_ctrl.py  cocotb cases of pll_ctrl against the loop model
# ============================================================================

import copy

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from harness import (ADDR_BAND, ADDR_CONTROL, ADDR_COUNT_HIGH, ADDR_COUNT_LOW, ADDR_STATE,
                     ADDR_STATUS, ADDR_TRIM, CONSTANTS, STATE_ACQUIRE, STATE_FAILED,
                     STATE_LOCKED, STATE_SEARCH, STATE_START, STATUS_ACQUIRE_TIMEOUT,
                     STATUS_CAL_FAIL, STATUS_CLK_READY, STATUS_COUNT_MISS, STATUS_LOCKED,
                     STATUS_SLIP, STATUS_STUCK, Analog, LinearDuty, RecordedDuty, read_decisions)
from model.loop import Loop
from model.params import nominal

START_WAIT = CONSTANTS["START_WAIT_CYCLES"]
WINDOW = CONSTANTS["COUNT_WINDOW_CYCLES"]
TARGET = CONSTANTS["COUNT_TARGET"]
TOLERANCE = CONSTANTS["COUNT_TOLERANCE"]
LOCK_WINDOW = CONSTANTS["LOCK_WINDOW_CYCLES"]
HANDOVER_QUIET = CONSTANTS["HANDOVER_QUIET_WINDOWS"]
LOCKED_QUIET = CONSTANTS["LOCKED_QUIET_WINDOWS"]
LOSS_FLAGGED = CONSTANTS["LOSS_FLAGGED_WINDOWS"]
SAR_BIT = CONSTANTS["SAR_BIT_CYCLES"]
WATCHDOG = CONSTANTS["WATCHDOG_CYCLES"]
ACQUIRE_LIMIT = CONSTANTS["ACQUIRE_LIMIT_CYCLES"]

SEARCH_CYCLES = 5 * (WATCHDOG + 16)
SAR_CYCLES = 12 * SAR_BIT + 16

DECISIONS = "tests/cases/logic_sar_decisions.txt"


# ----------------------------------------------------------------------------
# Reference figures from the model alone
# ----------------------------------------------------------------------------

def band_frequencies(params, f_ref=None):
    """VCO frequency of every band with VCTRL held at the preset."""
    frequencies = []
    for band in range(16):
        loop = Loop(params, band, f_ref=f_ref)
        frequencies.append(loop.step(band, 0, 0, 1).f_vco_hz)
    return frequencies


def expected_count(f_vco, f_ref):
    # The window is COUNT_WINDOW_CYCLES logic cycles of two reference periods
    return f_vco / 64 * WINDOW * 2 / f_ref


def nearest_band(params, f_ref):
    counts = [expected_count(f, f_ref) for f in band_frequencies(params, f_ref)]
    return min(range(16), key=lambda band: abs(counts[band] - TARGET)), counts


def model_lock_cycles(loop, band, limit_cycles=ACQUIRE_LIMIT):
    """Logic cycles from FLL_EN to LOCKED by the window rules run on the model."""
    quiet = 0
    flagged = 0
    sspd_en = 0
    cycles = 0
    while cycles < limit_cycles:
        pulse = False
        for _ in range(2 * LOCK_WINDOW):
            pulse |= loop.step(band, 1, sspd_en, 0).helper_pulse
        cycles += LOCK_WINDOW
        quiet = 0 if pulse else quiet + 1
        flagged = flagged + 1 if pulse else 0
        if not sspd_en and quiet >= HANDOVER_QUIET:
            sspd_en, quiet = 1, 0
        elif sspd_en and flagged >= LOSS_FLAGGED:
            sspd_en, quiet = 0, 0
        elif sspd_en and quiet >= LOCKED_QUIET:
            return cycles
    raise AssertionError(f"model did not lock within {limit_cycles} logic cycles")


# ----------------------------------------------------------------------------
# Common steps
# ----------------------------------------------------------------------------

async def bring_up(dut, **options):
    analog = Analog(dut, **options)
    analog.start()
    await analog.reset()
    return analog


async def manual_band(analog, band):
    await analog.write(ADDR_CONTROL, (band << 4) | 0x02)


async def until_ready(analog, limit_cycles):
    await analog.wait_for(analog.dut.CLK_READY, 1, limit_cycles)


def status_text(status):
    names = ["LOCKED", "CAL_FAIL", "CLK_READY", "SLIP", "STUCK", "ACQUIRE_TIMEOUT",
             "COUNT_MISS", "TRIM_FAIL"]
    return "|".join(name for bit, name in enumerate(names) if status >> bit & 1) or "none"


# ----------------------------------------------------------------------------
# 1. Nominal start
# ----------------------------------------------------------------------------

@cocotb.test()
async def nominal_start(dut):
    """Reset to CLK_READY with the nominal model and an untrimmed duty error."""
    params = nominal()
    duty = LinearDuty(51.1, 0.19, 0.4)
    analog = await bring_up(dut, params=params, duty=duty, seed=11)

    await until_ready(analog, START_WAIT + SEARCH_CYCLES + ACQUIRE_LIMIT + SAR_CYCLES)

    band, counts = nearest_band(params, params.f_ref)
    status = await analog.read(ADDR_STATUS)
    trim = int(dut.TRIM.value)
    dut._log.info("band %d (expected %d), trim %d, duty %.2f %%, status %s",
                  int(dut.BAND.value), band, trim, duty.duty_pct(trim), status_text(status))
    assert int(dut.BAND.value) == band
    assert status & (STATUS_LOCKED | STATUS_CLK_READY | STATUS_CAL_FAIL) == \
        STATUS_LOCKED | STATUS_CLK_READY
    assert abs(duty.duty_pct(trim) - 50.0) <= duty.step_pct
    assert int(dut.SSPD_EN.value) == 1 and int(dut.FLL_EN.value) == 1
    assert int(dut.VCTRL_PRESET.value) == 0 and int(dut.CHOP.value) == 0
    analog.stop()
