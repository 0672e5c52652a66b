# ============================================================================
# test_pll_ctrl.py  cocotb cases of pll_ctrl against the loop model
# ============================================================================

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (ADDR_BAND, ADDR_CONTROL, ADDR_COUNT_HIGH, ADDR_COUNT_LOW, ADDR_MONITOR,
                     ADDR_STATE, ADDR_STATUS, ADDR_TRIM, CNT_DIVIDE, CONSTANTS,
                     MONITOR_REF_LOST, STATE_ACQUIRE, STATE_FAILED, STATE_LOCKED, STATE_SEARCH,
                     STATE_SETTLE, STATE_START, STATUS_ACQUIRE_TIMEOUT, STATUS_CAL_FAIL,
                     STATUS_CLK_READY, STATUS_COUNT_MISS, STATUS_LOCKED, STATUS_SLIP, STATUS_STUCK,
                     STATUS_TRIM_FAIL, Analog, LinearDuty, RecordedDuty)
from decisions import read_decisions
from model.loop import Loop
from model.params import typical
from model.sequencer import Sequencer
from model.sequences import park_bands

START_WAIT = CONSTANTS["START_WAIT_CYCLES"]
WINDOW = CONSTANTS["COUNT_WINDOW_CYCLES"]
TARGET = CONSTANTS["COUNT_TARGET"]
LOCK_WINDOW = CONSTANTS["LOCK_WINDOW_CYCLES"]
LOSS_WINDOWS = CONSTANTS["LOSS_FLAGGED_WINDOWS"]
SAR_BIT = CONSTANTS["SAR_BIT_CYCLES"]
WATCHDOG = CONSTANTS["WATCHDOG_CYCLES"]
ACQUIRE_LIMIT = CONSTANTS["ACQUIRE_LIMIT_CYCLES"]
STOP_SAMPLES = CONSTANTS["REF_STOP_SAMPLES"]
HOLD_LIMIT = CONSTANTS["REF_HOLD_LIMIT_CYCLES"]

SEARCH_CYCLES = 5 * (WATCHDOG + 16)
SAR_CYCLES = 12 * SAR_BIT + 16

# HELPER_FLAG to CLK_READY low: two synchroniser stages and the output flop
READY_LATENCY_NS = 3 * 2 * 5.0

DECISIONS = "tests/cases/outbuf_sar_decisions.txt"

# Worst latency of the reference monitor from the last CLK_LOGIC edge: the
# first CNT_CLK edge, two synchroniser stages, the comparison, and
# REF_STOP_SAMPLES - 1 equal samples, at the slowest count clock (43 MHz)
MONITOR_EDGES = STOP_SAMPLES + 2
MONITOR_LATENCY_NS = MONITOR_EDGES * 1e9 / 43e6

SAFE_PINS = {"VCTRL_PRESET": 1, "FLL_EN": 0, "SSPD_EN": 0, "LOCKED": 0, "CLK_READY": 0}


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
    """Logic cycles from FLL_EN to LOCKED by the model's own sequencer."""
    sequencer = Sequencer(CONSTANTS)
    for index in range(2 * limit_cycles):
        cycle = loop.step(band, sequencer.fll_en, sequencer.sspd_en, False)
        sequencer.analog(cycle.helper_flag)
        if index % 2 == 1:
            sequencer.clock()
            if sequencer.locked:
                return (index + 1) // 2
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


def safe_pins(dut):
    return {name: int(getattr(dut, name).value) for name in SAFE_PINS}


def status_text(status):
    names = ["LOCKED", "CAL_FAIL", "CLK_READY", "SLIP", "STUCK", "ACQUIRE_TIMEOUT",
             "COUNT_MISS", "TRIM_FAIL"]
    return "|".join(name for bit, name in enumerate(names) if status >> bit & 1) or "none"


# ----------------------------------------------------------------------------
# 1. Nominal start
# ----------------------------------------------------------------------------

@cocotb.test()
async def nominal_start(dut):
    """Reset to CLK_READY with the typical model and an untrimmed duty error."""
    params = typical()
    duty = LinearDuty(51.1, 0.19, 0.4)
    analog = await bring_up(dut, params=params, duty=duty, seed=11)

    await until_ready(analog, START_WAIT + SEARCH_CYCLES + ACQUIRE_LIMIT + SAR_CYCLES)

    band, counts = nearest_band(params, params.f_ref)
    status = await analog.read(ADDR_STATUS)
    trim = int(dut.TRIM.value)
    dut._log.info("band %d (expected %d), trim %d, duty %.2f %%, status %s",
                  int(dut.BAND.value), band, trim, duty.duty_pct(trim), status_text(status))
    # Two bands can lie within a count of the same distance from the target
    chosen = int(dut.BAND.value)
    assert abs(counts[chosen] - TARGET) <= abs(counts[band] - TARGET) + 1
    assert status & (STATUS_LOCKED | STATUS_CLK_READY | STATUS_CAL_FAIL) == \
        STATUS_LOCKED | STATUS_CLK_READY
    assert abs(duty.duty_pct(trim) - 50.0) <= duty.step_pct
    assert int(dut.SSPD_EN.value) == 1 and int(dut.FLL_EN.value) == 1
    assert int(dut.VCTRL_PRESET.value) == 0 and int(dut.CHOP.value) == 0
    analog.stop()


async def watch(analog, names, cycles):
    """Samples outputs once a logic cycle."""
    samples = {name: [] for name in names}
    for _ in range(cycles):
        await RisingEdge(analog.dut.CLK_LOGIC)
        for name in names:
            samples[name].append(int(getattr(analog.dut, name).value))
    return samples


async def search_counts(analog, limit_cycles):
    """Every window count that the band search takes, with its band."""
    search = analog.dut.u_search
    counts = []
    for _ in range(limit_cycles):
        await RisingEdge(analog.dut.CLK_LOGIC)
        if int(search.phase.value) == 2 and int(search.busy_seen.value) and not int(search.busy.value):
            counts.append((int(search.band.value), int(search.count.value)))
        if int(analog.dut.u_seq.state.value) not in (STATE_START, STATE_SEARCH):
            return counts
    raise AssertionError(f"search not over within {limit_cycles} logic cycles")


# ----------------------------------------------------------------------------
# 2. Band count and band search
# ----------------------------------------------------------------------------

@cocotb.test()
async def count_at_three_frequencies(dut):
    """Window counts at 3.10, 3.30 and 3.42 GHz from a random count clock phase."""
    failures = []
    for seed, f_vco, expected in ((21, 3.10e9, 496), (22, 3.30e9, 528), (23, 3.42e9, 547)):
        analog = await bring_up(dut, vco_hz=f_vco, seed=seed)
        counts = await search_counts(analog, START_WAIT + SEARCH_CYCLES)
        low = await analog.read(ADDR_COUNT_LOW)
        high = await analog.read(ADDR_COUNT_HIGH)
        analog.stop()
        dut._log.info("%.2f GHz: counts %s, register %d", f_vco / 1e9,
                      [count for _, count in counts], low | high << 8)
        if len(counts) < 4:
            failures.append(f"{f_vco / 1e9:.2f} GHz: only {len(counts)} windows")
        if any(abs(count - expected) > 1 for _, count in counts):
            failures.append(f"{f_vco / 1e9:.2f} GHz: counts {counts}, expected {expected} +-1")
        if (low | high << 8) != counts[-1][1]:
            failures.append(f"{f_vco / 1e9:.2f} GHz: register {low | high << 8}, last count {counts[-1][1]}")
    assert not failures, "; ".join(failures)


async def search_with_target_in_band(dut, target_band, seed):
    params = typical()
    frequencies = band_frequencies(params)

    # Move the reference so that the target lies 30 % of a step above the band
    step = frequencies[target_band - 1] - frequencies[target_band]
    f_ref = (frequencies[target_band] + 0.3 * step) / 16
    expected, counts = nearest_band(params, f_ref)
    assert expected == target_band

    analog = await bring_up(dut, params=params, f_ref=f_ref, seed=seed)
    taken = await search_counts(analog, START_WAIT + SEARCH_CYCLES)
    await analog.wait_for(dut.LOCKED, 1, ACQUIRE_LIMIT)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    dut._log.info("f_ref %.3f MHz: windows %s, band %d (expected %d), status %s", f_ref / 1e6,
                  taken, int(dut.BAND.value), expected, status_text(status))
    assert int(dut.BAND.value) == expected
    assert not status & STATUS_CAL_FAIL
    for band, count in taken:
        assert abs(count - counts[band]) <= 1, f"band {band}: {count} against {counts[band]:.1f}"


@cocotb.test()
async def search_target_in_lower_half(dut):
    """Target in band 12, in the lower half of the frequency range."""
    await search_with_target_in_band(dut, 12, seed=31)


@cocotb.test()
async def search_target_in_upper_half(dut):
    """Target in band 3, in the upper half of the frequency range."""
    await search_with_target_in_band(dut, 3, seed=32)


# ----------------------------------------------------------------------------
# 3. Reference outside every band
# ----------------------------------------------------------------------------

@cocotb.test()
async def reference_outside_bands(dut):
    """A 230 MHz reference asks for 3.68 GHz: CAL_FAIL, VCTRL preset and the helper off."""
    params = typical()
    analog = await bring_up(dut, params=params, f_ref=230e6, seed=41)
    await analog.wait_for(dut.CAL_FAIL, 1, START_WAIT + SEARCH_CYCLES)

    samples = await watch(analog, ["LOCKED", "CLK_READY", "SSPD_EN", "FLL_EN", "VCTRL_PRESET",
                                   "CAL_FAIL"], 2 * ACQUIRE_LIMIT)
    status = await analog.read(ADDR_STATUS)
    state = await analog.read(ADDR_STATE)
    analog.stop()

    dut._log.info("band %d, status %s, state %d", int(dut.BAND.value), status_text(status), state)
    assert status & STATUS_COUNT_MISS
    assert state == STATE_FAILED
    assert int(dut.BAND.value) == 0
    assert max(samples["LOCKED"]) == 0 and max(samples["CLK_READY"]) == 0
    assert max(samples["SSPD_EN"]) == 0 and min(samples["CAL_FAIL"]) == 1
    assert max(samples["FLL_EN"]) == 0 and min(samples["VCTRL_PRESET"]) == 1


# ----------------------------------------------------------------------------
# 4. Handover and lock time
# ----------------------------------------------------------------------------

@cocotb.test()
async def handover_lock_cycles(dut):
    """Cycles from FLL_EN to LOCKED against the window rules run on the model alone."""
    params = typical()
    nearest, _ = nearest_band(params, params.f_ref)
    failures = []
    for seed, band in ((51, nearest), (52, nearest + 1), (53, nearest - 1)):
        analog = await bring_up(dut, params=params, seed=seed)
        await manual_band(analog, band)
        await analog.wait_for(dut.LOCKED, 1, START_WAIT + ACQUIRE_LIMIT)
        rtl = analog.logic_cycles - analog.fll_rise
        model = model_lock_cycles(analog.snapshot, band)
        analog.stop()

        # The bench sees each pin one logic edge late, and FLL_EN and LOCKED
        # are stamped in different ways, so one cycle either way is allowed
        dut._log.info("band %d: %d logic cycles to LOCKED, model %d", band, rtl, model)
        if abs(rtl - model) > 1:
            failures.append(f"band {band}: {rtl} cycles against the model's {model}")
    assert not failures, "; ".join(failures)


@cocotb.test()
async def handover_across_dead_zone(dut):
    """Handover from helper errors across the dead zone: LOCKED, then HELPER_FLAG clear for 1 us."""
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    dead_zone = params.dead_zone_s
    failures = []
    for index, share in enumerate((-0.95, -0.5, 0.0, 0.5, 0.95)):
        analog = await bring_up(dut, params=params, seed=55 + index,
                                start_error_s=share * dead_zone)
        await manual_band(analog, band)
        await analog.wait_for(dut.FLL_EN, 1, START_WAIT + 8)
        analog.record = True
        try:
            await analog.wait_for(dut.LOCKED, 1, ACQUIRE_LIMIT)
        except AssertionError as error:
            failures.append(f"start {share:+.2f} D: {error}")
            analog.stop()
            continue
        analog.trace.clear()
        samples = await watch(analog, ["LOCKED"], 100)
        flags = sum(cycle.helper_flag for cycle in analog.trace)
        first = analog.first_cycle.helper_error_s
        final = analog.trace[-1].phase_error_s
        analog.stop()

        dut._log.info("start %+.2f D (%.1f ps): %d flagged periods in the last 1 us, sampler error "
                      "%.1f ps", share, first * 1e12, flags, final * 1e12)
        if abs(first - share * dead_zone) > 2e-12:
            failures.append(f"start {share:+.2f} D: started at {first * 1e12:.1f} ps")
        if flags or min(samples["LOCKED"]) == 0:
            failures.append(f"start {share:+.2f} D: {flags} flagged periods after LOCKED")
    assert not failures, "; ".join(failures)


# ----------------------------------------------------------------------------
# 5 and 6. Cycle slips in lock
# ----------------------------------------------------------------------------

async def locked_and_ready(dut, seed, **options):
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=seed, **options)
    await manual_band(analog, band)
    await until_ready(analog, START_WAIT + ACQUIRE_LIMIT + SAR_CYCLES)

    # Some quiet windows in lock before the slip
    await watch(analog, [], 4 * LOCK_WINDOW)
    return analog


@cocotb.test()
async def slip_loss_and_relock(dut):
    """A slip in each of LOSS_FLAGGED_WINDOWS windows in a row: loss of lock, then relock."""
    analog = await locked_and_ready(dut, seed=61)
    trim = int(dut.TRIM.value)

    # One slip in cycle 2 of each window, so that every window is flagged
    await FallingEdge(dut.FLAG_CLR)
    slips = {index * LOCK_WINDOW for index in range(LOSS_WINDOWS)}
    names = ["LOCKED", "SSPD_EN", "CLK_READY", "TRIM", "CHOP"]
    samples = {name: [] for name in names}
    for cycle in range(ACQUIRE_LIMIT):
        await RisingEdge(dut.CLK_LOGIC)
        if cycle in slips:
            analog.loop.kick(1 / 3.2e9)
        for name in names:
            samples[name].append(int(getattr(dut, name).value))
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    locked = samples["LOCKED"]
    lost = locked.index(0) if 0 in locked else None
    relocked = locked.index(1, lost) if lost is not None and 1 in locked[lost:] else None
    dut._log.info("LOCKED fell %s and rose %s cycles after the first slip, status %s",
                  lost, relocked, status_text(status))
    assert lost is not None, "LOCKED never fell"
    assert samples["SSPD_EN"][lost + 1] == 0, "SSPD_EN still high after loss of lock"
    assert relocked is not None, "no relock"
    assert samples["CLK_READY"][-1] == 1 and samples["LOCKED"][-1] == 1
    assert status & STATUS_SLIP
    assert set(samples["TRIM"]) == {trim} and max(samples["CHOP"]) == 0, "trim moved on relock"


# Direction (VCO late is +1) and the cycle of the window, from 0, in which each slip falls
SLIPS_IN_LOCK = [(1, 2), (-1, 2), (1, 12), (-1, 12)]


@cocotb.test()
async def slip_inside_one_window(dut):
    """One-period slips each way, early and late in a window, that the loop recovers: SLIP set,
    CLK_READY low until a quiet window, LOCKED held."""
    analog = await locked_and_ready(dut, seed=62)
    failures = []
    for direction, phase in SLIPS_IN_LOCK:
        # Each slip starts from lock, even after a failed one
        await until_ready(analog, 2 * ACQUIRE_LIMIT + SAR_CYCLES)
        await watch(analog, [], 2 * LOCK_WINDOW)

        # FLAG_CLR falls as cycle 1 begins
        await FallingEdge(dut.FLAG_CLR)
        await watch(analog, [], phase - 1)
        analog.loop.kick(direction / 3.2e9)

        samples = await watch(analog, ["LOCKED", "SSPD_EN", "CLK_READY"], 8 * LOCK_WINDOW)
        status = await analog.read(ADDR_STATUS)
        ready = samples["CLK_READY"]
        dut._log.info("slip %+d in cycle %d: CLK_READY low for %d cycles, status %s", direction, phase,
                      ready.count(0), status_text(status))
        name = f"slip {direction:+d} in cycle {phase}"
        if min(samples["LOCKED"]) == 0 or min(samples["SSPD_EN"]) == 0:
            failures.append(f"{name}: LOCKED or SSPD_EN fell")
        if 0 not in ready:
            failures.append(f"{name}: CLK_READY stayed high")
        if ready[-LOCK_WINDOW:] != [1] * LOCK_WINDOW:
            failures.append(f"{name}: CLK_READY did not return")
        if not status & STATUS_SLIP:
            failures.append(f"{name}: SLIP not set")
        await analog.write(ADDR_STATUS, STATUS_SLIP)
    analog.stop()
    assert not failures, "; ".join(failures)


@cocotb.test()
async def ready_latency_across_window(dut):
    """A one-period slip each way in every reference period of a lock window: CLK_READY falls within
    three logic cycles of HELPER_FLAG, without waiting for the window's verdict."""
    analog = await locked_and_ready(dut, seed=63)
    failures = []
    latencies = []
    for period in range(2 * LOCK_WINDOW):
        for direction in (1, -1):
            await until_ready(analog, 2 * ACQUIRE_LIMIT + SAR_CYCLES)
            await watch(analog, [], 2 * LOCK_WINDOW)

            # FLAG_CLR rises as cycle 0 begins, and each logic cycle holds two reference periods
            await RisingEdge(dut.FLAG_CLR)
            await watch(analog, [], period // 2)
            if period % 2:
                await Timer(5, "ns")
            name = f"slip {direction:+d} in period {period}"
            if not int(dut.CLK_READY.value) or int(dut.HELPER_FLAG.value):
                failures.append(f"{name}: not ready and quiet before the slip")
                continue
            analog.loop.kick(direction / 3.2e9)

            await First(RisingEdge(dut.HELPER_FLAG), Timer(4 * LOCK_WINDOW * 10, "ns"))
            if not int(dut.HELPER_FLAG.value):
                failures.append(f"{name}: HELPER_FLAG never rose")
                continue
            flag_ps = get_sim_time("ps")
            if int(dut.CLK_READY.value):
                await First(FallingEdge(dut.CLK_READY), Timer(LOCK_WINDOW * 10, "ns"))
            latency = (get_sim_time("ps") - flag_ps) / 1e3
            latencies.append(latency)
            if int(dut.CLK_READY.value) or latency > READY_LATENCY_NS:
                failures.append(f"{name}: CLK_READY low {latency:.1f} ns after HELPER_FLAG")
    analog.stop()

    dut._log.info("%d slips, HELPER_FLAG to CLK_READY low in %s ns", len(latencies),
                  " or ".join(f"{value:.1f}" for value in sorted(set(latencies))))
    assert len(latencies) == 4 * LOCK_WINDOW
    assert not failures, "; ".join(failures)


@cocotb.test()
async def acquire_timer_after_long_lock(dut):
    """Loss of lock after a lock longer than ACQUIRE_LIMIT_CYCLES: the RTL and the model's sequencer,
    on the same HELPER_FLAG, agree cycle by cycle through the loss and the relock."""
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=64, shadow=True)
    await manual_band(analog, band)
    await until_ready(analog, START_WAIT + ACQUIRE_LIMIT + SAR_CYCLES)
    await watch(analog, [], ACQUIRE_LIMIT + 4 * LOCK_WINDOW)
    held = analog.shadow_cycles

    # One slip in cycle 2 of each window, so that every window is flagged
    await FallingEdge(dut.FLAG_CLR)
    slips = {index * LOCK_WINDOW for index in range(LOSS_WINDOWS)}
    states = []
    for cycle in range(ACQUIRE_LIMIT // 2):
        await RisingEdge(dut.CLK_LOGIC)
        if cycle in slips:
            analog.loop.kick(1 / 3.2e9)
        states.append(int(dut.u_seq.state.value))
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    lost = states.index(STATE_ACQUIRE) if STATE_ACQUIRE in states else None
    relocked = states.index(STATE_LOCKED, lost) if lost is not None and STATE_LOCKED in states[lost:] \
        else None
    dut._log.info("locked %d cycles after FLL_EN, ACQUIRE %s and LOCKED %s cycles after the first "
                  "slip, %d cycles compared, %d differ, status %s", held, lost, relocked,
                  analog.shadow_cycles, len(analog.shadow_mismatches), status_text(status))
    assert held > ACQUIRE_LIMIT
    assert lost is not None, "no loss of lock"
    assert relocked is not None, "no relock"
    assert STATE_FAILED not in states and not status & STATUS_CAL_FAIL
    assert not analog.shadow_mismatches, f"first differences {analog.shadow_mismatches[:4]}"


# ----------------------------------------------------------------------------
# 7. Stopped count clock
# ----------------------------------------------------------------------------

@cocotb.test()
async def count_clock_stopped(dut):
    """CNT_CLK held low from reset ends in CAL_FAIL with the watchdog bit."""
    analog = await bring_up(dut, cnt_clk_stopped=True, seed=71)
    waited = await analog.wait_for(dut.CAL_FAIL, 1, START_WAIT + 2 * WATCHDOG)
    pins = safe_pins(dut)
    status = await analog.read(ADDR_STATUS)
    state = await analog.read(ADDR_STATE)
    analog.stop()

    dut._log.info("CAL_FAIL after %d cycles, status %s, state %d", waited, status_text(status),
                  state)
    assert status & STATUS_STUCK
    assert not status & (STATUS_LOCKED | STATUS_CLK_READY)
    assert state == STATE_FAILED
    assert pins == SAFE_PINS, f"pins in the failed state {pins}"
    assert START_WAIT + WATCHDOG <= waited <= START_WAIT + WATCHDOG + 8


# ----------------------------------------------------------------------------
# 8. Duty SAR against recorded decisions
# ----------------------------------------------------------------------------

@cocotb.test()
async def duty_sar_recorded(dut):
    """The SAR's visits and codes, CHOP low then high, against recorded decisions."""
    rows, final = read_decisions(DECISIONS)
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, duty=RecordedDuty(rows), seed=81)
    await manual_band(analog, band)
    await analog.wait_for(dut.LOCKED, 1, START_WAIT + ACQUIRE_LIMIT)

    sar = dut.u_sar
    visits = []
    for _ in range(SAR_CYCLES):
        await RisingEdge(dut.CLK_LOGIC)
        if int(sar.running.value) and int(sar.settled.value):
            visits.append((int(dut.CHOP.value), int(dut.TRIM.value), bool(int(sar.duty_high.value))))
    code_low = int(sar.code_low.value)
    trim = int(dut.TRIM.value)
    ready = int(dut.CLK_READY.value)
    analog.stop()

    kept_high = [code for chop, code, above in visits if chop == 1 and not above]
    code_high = kept_high[-1] if kept_high else 0
    dut._log.info("%d visits, c0 %d, c1 %d, trim %d, recorded %s", len(visits), code_low,
                  code_high, trim, final)
    assert visits == rows, f"visits {visits} against {rows}"
    assert (code_low, code_high, trim) == (final["c0"], final["c1"], final["trim"])
    assert ready == int(0 < trim < 63)


@cocotb.test()
async def duty_trim_at_range_end(dut):
    """A duty error beyond the trim range ends at code 0 with CAL_FAIL and no CLK_READY."""
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    duty = LinearDuty(60.0, 0.19, 0.0)
    analog = await bring_up(dut, params=params, duty=duty, seed=85)
    await manual_band(analog, band)
    await analog.wait_for(dut.LOCKED, 1, START_WAIT + ACQUIRE_LIMIT)
    await analog.wait_for(dut.CAL_FAIL, 1, SAR_CYCLES)
    samples = await watch(analog, ["LOCKED", "CLK_READY", "TRIM", "FLL_EN", "VCTRL_PRESET"],
                          4 * LOCK_WINDOW)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    # A trim failure leaves the loop locked
    dut._log.info("trim %d, status %s", samples["TRIM"][-1], status_text(status))
    assert status & STATUS_TRIM_FAIL
    assert set(samples["TRIM"]) == {0}
    assert min(samples["LOCKED"]) == 1 and max(samples["CLK_READY"]) == 0
    assert min(samples["FLL_EN"]) == 1 and max(samples["VCTRL_PRESET"]) == 0


# ----------------------------------------------------------------------------
# 9. Registers
# ----------------------------------------------------------------------------

@cocotb.test()
async def register_access(dut):
    """Reset values, control writes, status, slip clear and restart."""
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=91)

    # Reset values
    values = [await analog.read(addr) for addr in range(8)]
    dut._log.info("after reset: %s", " ".join(f"{value:02x}" for value in values))
    assert values == [0x80, 0x00, STATE_START, 0x08, 0x00, 0x00, 0x20, 0x00]

    # Manual band, and a restart bit that reads back as zero
    await analog.write(ADDR_CONTROL, (band << 4) | 0x03)
    assert await analog.read(ADDR_CONTROL) == (band << 4) | 0x02
    await analog.wait_for(dut.FLL_EN, 1, 64)
    assert int(dut.BAND.value) == band

    await until_ready(analog, ACQUIRE_LIMIT + SAR_CYCLES)
    status = await analog.read(ADDR_STATUS)
    assert status == STATUS_LOCKED | STATUS_CLK_READY, status_text(status)
    assert await analog.read(ADDR_STATE) == STATE_LOCKED
    assert await analog.read(ADDR_BAND) == band
    assert await analog.read(ADDR_TRIM) == int(dut.TRIM.value)

    # One forced flag pulse in lock sets the slip bit, cleared by writing one
    analog.forced_pulses = 1
    await watch(analog, [], 3 * LOCK_WINDOW)
    status = await analog.read(ADDR_STATUS)
    assert status & STATUS_SLIP and status & STATUS_LOCKED, status_text(status)
    await analog.write(ADDR_STATUS, STATUS_SLIP)
    status = await analog.read(ADDR_STATUS)
    assert not status & STATUS_SLIP, status_text(status)

    # Restart: CLK_READY falls at once, then the sequence runs again
    await analog.write(ADDR_CONTROL, (band << 4) | 0x03)
    samples = await watch(analog, ["CLK_READY", "LOCKED"], 4)
    assert samples["CLK_READY"][-1] == 0 and samples["LOCKED"][-1] == 0
    await until_ready(analog, ACQUIRE_LIMIT + SAR_CYCLES)

    # Band search with counts, after leaving manual mode
    await analog.write(ADDR_CONTROL, 0x01)
    await analog.wait_for(dut.FLL_EN, 0, 8)
    await analog.wait_for(dut.FLL_EN, 1, SEARCH_CYCLES)
    low = await analog.read(ADDR_COUNT_LOW)
    high = await analog.read(ADDR_COUNT_HIGH)
    last = int(dut.u_search.last_count.value)
    analog.stop()
    dut._log.info("count registers %d, last count %d", low | high << 8, last)
    assert low | high << 8 == last and 400 < last < 700


@cocotb.test()
async def restart_during_search(dut):
    """RESTART in the middle of a count window: the new search counts from scratch."""
    params = typical()
    band, counts = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=95)
    await analog.wait_for(dut.u_search.gate, 1, START_WAIT + 8)
    await watch(analog, [], WINDOW + 100)
    await analog.write(ADDR_CONTROL, 0x01)
    taken = await search_counts(analog, 2 * SEARCH_CYCLES)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    # The first count is the stale window that the restart let run out
    dut._log.info("windows %s, band %d (expected %d), status %s", taken, int(dut.BAND.value),
                  band, status_text(status))
    assert len(taken) >= 5
    for trial, count in taken[1:]:
        assert abs(count - counts[trial]) <= 1, f"band {trial}: {count} against {counts[trial]:.1f}"
    assert taken[1][0] == 8, "new search does not start at band 8"
    assert int(dut.BAND.value) == band and not status & STATUS_CAL_FAIL


# ----------------------------------------------------------------------------
# 10. Reset in the middle of the sequence
# ----------------------------------------------------------------------------

RESET_PINS = {"BAND": 8, "TRIM": 32, "SSPD_EN": 0, "FLL_EN": 0, "VCTRL_PRESET": 1,
              "FLAG_CLR": 1, "CHOP": 0, "LOCKED": 0, "CAL_FAIL": 0, "CLK_READY": 0, "RDATA": 0}


def pins_at_reset(dut):
    return {name: int(getattr(dut, name).value) for name in RESET_PINS}


@cocotb.test()
async def reset_mid_sequence(dut):
    """Reset during the band search and again during the SAR; both restart cleanly."""
    analog = await bring_up(dut, seed=101)
    await analog.wait_for(dut.u_search.gate, 1, START_WAIT + 8)
    await watch(analog, [], WINDOW // 2)

    dut.RST_N.value = 0
    await Timer(1, "ns")
    during_search = pins_at_reset(dut)
    await analog.cycles(3)
    await Timer(1, "ns")
    dut.RST_N.value = 1
    await until_ready(analog, START_WAIT + SEARCH_CYCLES + ACQUIRE_LIMIT + SAR_CYCLES)

    await RisingEdge(dut.CLK_LOGIC)
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    await analog.reset()
    await manual_band(analog, band)
    await analog.wait_for(dut.u_sar.running, 1, START_WAIT + ACQUIRE_LIMIT)
    await watch(analog, [], 3 * SAR_BIT)

    dut.RST_N.value = 0
    await Timer(1, "ns")
    during_sar = pins_at_reset(dut)
    await analog.cycles(3)
    await Timer(1, "ns")
    dut.RST_N.value = 1
    await analog.cycles(2)
    await manual_band(analog, band)
    await until_ready(analog, START_WAIT + ACQUIRE_LIMIT + SAR_CYCLES)
    analog.stop()

    dut._log.info("pins in reset during the search %s, during the SAR %s", during_search,
                  during_sar)
    assert during_search == RESET_PINS
    assert during_sar == RESET_PINS


# ----------------------------------------------------------------------------
# 11. Helper that never settles
# ----------------------------------------------------------------------------

@cocotb.test()
async def helper_never_quiet(dut):
    """HELPER_FLAG stuck high: a forced handover in each acquisition, one retry of the search, then
    CAL_FAIL with the timeout bit."""
    analog = await bring_up(dut, flag_stuck=True, seed=111)
    searches = []
    handovers = 0
    failed_after = None
    state = STATE_START
    for cycle in range(START_WAIT + 2 * (SEARCH_CYCLES + 2 * ACQUIRE_LIMIT)):
        await RisingEdge(dut.CLK_LOGIC)
        now = int(dut.u_seq.state.value)
        if now == STATE_SEARCH and state != STATE_SEARCH:
            searches.append(0)
        if now == STATE_SEARCH:
            searches[-1] += 1
        if now == STATE_SETTLE and state != STATE_SETTLE:
            handovers += 1
        state = now
        if int(dut.CAL_FAIL.value):
            failed_after = cycle
            break
    pins = safe_pins(dut)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    dut._log.info("searches of %s cycles, %d forced handovers, CAL_FAIL after %s cycles, status %s",
                  searches, handovers, failed_after, status_text(status))
    assert failed_after is not None
    assert len(searches) == 2 and handovers == 2
    assert abs(failed_after - (START_WAIT + sum(searches) + 4 * ACQUIRE_LIMIT)) <= 8
    assert status & STATUS_ACQUIRE_TIMEOUT and not status & STATUS_LOCKED
    assert state == STATE_FAILED
    assert pins == SAFE_PINS, f"pins in the failed state {pins}"


@cocotb.test()
async def parked_helper_locks(dut):
    """The helper's error parked on frequency where HELPER_FLAG sets ahead of the pump's first pulse:
    the first expiry of the acquisition bound hands over, and the loop locks without CAL_FAIL. The
    model's sequencer follows the RTL cycle by cycle."""
    base = typical()
    band, _ = nearest_band(base, base.f_ref)
    params = base.shifted(base.f_target - float(base.bands.frequency(band, base.vmid)))
    parks = park_bands(params)
    assert parks, "the typical set has no band where the flag trips ahead of the pump"
    low, high = parks[0]
    error = (low + high) / 2

    analog = await bring_up(dut, params=params, seed=112, start_error_s=error, shadow=True)
    await analog.wait_for(dut.FLL_EN, 1, START_WAIT + SEARCH_CYCLES)
    analog.record = True
    waited = await analog.wait_for(dut.SSPD_EN, 1, 2 * ACQUIRE_LIMIT)
    parked = [cycle for cycle in analog.trace if cycle.sampler_charge_c == 0.0]
    await until_ready(analog, 2 * ACQUIRE_LIMIT + SAR_CYCLES)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    pulses = sum(cycle.helper_pulse for cycle in parked)
    flagged = sum(cycle.helper_flag for cycle in parked)
    dut._log.info("parked at %.1f ps (band %.1f to %.1f ps), sampler %.1f ps from lock: %d of %d "
                  "periods flagged, %d pulses, SSPD_EN after %d cycles, band %d, status %s, %d "
                  "cycles compared, %d differ", parked[0].helper_error_s * 1e12, low * 1e12,
                  high * 1e12, parked[0].phase_error_s * 1e12, flagged, len(parked), pulses,
                  waited, int(dut.BAND.value), status_text(status), analog.shadow_cycles,
                  len(analog.shadow_mismatches))
    assert int(dut.BAND.value) == band
    assert low < parked[0].helper_error_s < high
    assert pulses == 0 and flagged == len(parked), "the helper did not stay parked"
    assert abs(waited - ACQUIRE_LIMIT) <= 2, "handover not at the bound's first expiry"
    assert status & (STATUS_LOCKED | STATUS_CLK_READY | STATUS_CAL_FAIL) == \
        STATUS_LOCKED | STATUS_CLK_READY
    assert not analog.shadow_mismatches, f"first differences {analog.shadow_mismatches[:4]}"


# ----------------------------------------------------------------------------
# 12. Count window after a stopped count clock
# ----------------------------------------------------------------------------

@cocotb.test()
async def count_clock_resumed_after_restart(dut):
    """CNT_CLK stops with a window open, then RESTART: the resumed search counts from scratch."""
    params = typical()
    band, counts = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=161)
    await analog.wait_for(dut.u_search.gate, 1, START_WAIT + 8)
    await analog.wait_for(dut.u_search.busy_seen, 1, 16)
    await watch(analog, [], WINDOW // 2)

    analog.cnt_clk_stopped = True
    await analog.wait_for(dut.CAL_FAIL, 1, 2 * WATCHDOG)
    pins = safe_pins(dut)
    status = await analog.read(ADDR_STATUS)
    assert status & STATUS_STUCK, status_text(status)
    assert pins == SAFE_PINS, f"pins in the failed state {pins}"

    # The restart comes while the counter still holds its open window
    await analog.write(ADDR_CONTROL, 0x01)
    await watch(analog, [], 100)
    analog.cnt_clk_stopped = False
    taken = await search_counts(analog, 2 * SEARCH_CYCLES)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    dut._log.info("windows %s, band %d (expected %d), status %s", taken, int(dut.BAND.value),
                  band, status_text(status))
    assert len(taken) >= 4
    assert taken[0][0] == 8, "new search does not start at band 8"
    for trial, count in taken:
        assert abs(count - counts[trial]) <= 1, f"band {trial}: {count} against {counts[trial]:.1f}"
    assert int(dut.BAND.value) == band and not status & STATUS_CAL_FAIL


# ----------------------------------------------------------------------------
# 13. Reference monitor in normal running
# ----------------------------------------------------------------------------

# CNT_CLK rise after a CLK_LOGIC rise (ps) and its jitter (ps). CLK_LOGIC
# rises every 10 ns, so 0 and 10000 put a count clock edge on a logic edge.
EXACT_PHASES = [(0, 0), (1, 0), (2500, 0), (5000, 0), (7500, 0), (9999, 0), (10000, 0),
                (10001, 0), (12500, 0), (15000, 0), (17500, 0), (19999, 0), (0, 3), (10000, 3),
                (5000, 3)]


@cocotb.test()
async def lock_at_exact_ratio(dut):
    """CNT_CLK at exactly half of CLK_LOGIC at several phases: the monitor never trips in lock."""
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=121)
    analog.cnt_offset_ps = 0
    await manual_band(analog, band)
    await until_ready(analog, START_WAIT + ACQUIRE_LIMIT + SAR_CYCLES)

    failures = []
    for offset, jitter in EXACT_PHASES:
        analog.cnt_offset_ps = offset
        analog.cnt_jitter_ps = jitter
        trips = analog.monitor_trips
        samples = await watch(analog, ["LOCKED", "CLK_READY"], 256)
        if analog.monitor_trips != trips or min(samples["CLK_READY"]) == 0:
            failures.append(f"offset {offset} ps, jitter {jitter} ps: "
                            f"{analog.monitor_trips - trips} trips, CLK_READY "
                            f"low {samples['CLK_READY'].count(0)} cycles")
    monitor = await analog.read(ADDR_MONITOR)
    status = await analog.read(ADDR_STATUS)
    analog.stop()

    dut._log.info("%d phases, monitor register %02x, status %s", len(EXACT_PHASES), monitor,
                  status_text(status))
    assert not failures, "; ".join(failures)
    assert monitor == 0 and status & STATUS_LOCKED


@cocotb.test()
async def search_at_count_clock_ends(dut):
    """Band search with the count clock at 43 and 57 MHz: counts right, the monitor never trips."""
    failures = []
    for seed, f_cnt in ((131, 43e6), (132, 57e6)):
        params = typical()
        analog = await bring_up(dut, params=params, vco_hz=f_cnt * CNT_DIVIDE, seed=seed)
        expected = f_cnt * WINDOW * 2 / params.f_ref
        taken = await search_counts(analog, START_WAIT + SEARCH_CYCLES)
        await analog.wait_for(dut.CAL_FAIL, 1, 8)
        await watch(analog, [], ACQUIRE_LIMIT)
        pins = safe_pins(dut)
        status = await analog.read(ADDR_STATUS)
        monitor = await analog.read(ADDR_MONITOR)
        analog.stop()

        dut._log.info("%.0f MHz: counts %s (expected %.1f), %d trips, status %s", f_cnt / 1e6,
                      [count for _, count in taken], expected, analog.monitor_trips,
                      status_text(status))
        name = f"{f_cnt / 1e6:.0f} MHz"
        if len(taken) < 4 or any(abs(count - expected) > 1 for _, count in taken):
            failures.append(f"{name}: counts {taken}, expected {expected:.1f}")
        if analog.monitor_trips or monitor:
            failures.append(f"{name}: monitor tripped {analog.monitor_trips} times")
        if not status & STATUS_COUNT_MISS or pins != SAFE_PINS:
            failures.append(f"{name}: status {status_text(status)}, pins {pins}")
    assert not failures, "; ".join(failures)


# ----------------------------------------------------------------------------
# 14. Lost reference
# ----------------------------------------------------------------------------

async def stop_reference(analog, timeout_ns=2000):
    """Stops the reference after a CLK_LOGIC rise; returns the hold's latency in ps."""
    dut = analog.dut
    await RisingEdge(dut.CLK_LOGIC)
    analog.reference_stopped = True
    last = analog.last_logic_rise_ps
    await First(FallingEdge(dut.CLK_READY), Timer(timeout_ns, "ns"))
    latency = get_sim_time("ps") - last
    rises = [time for time in analog.cnt_rises_ps if time > last]
    bound = rises[MONITOR_EDGES - 1] - last if len(rises) >= MONITOR_EDGES else None
    return latency, bound


@cocotb.test()
async def reference_stopped_in_lock(dut):
    """CLK_LOGIC stops in lock: the loop is held safe within the stated latency, and stays so."""
    analog = await locked_and_ready(dut, seed=141)
    latency, bound = await stop_reference(analog)
    await Timer(1, "ns")
    pins = safe_pins(dut)
    state = int(dut.u_seq.state.value)
    await Timer(2, "us")
    later = safe_pins(dut)
    cal_fail = int(dut.CAL_FAIL.value)
    analog.stop()

    dut._log.info("hold %.1f ns after the last CLK_LOGIC rise (%d CNT_CLK rises: %s ns), pins %s",
                  latency / 1e3, MONITOR_EDGES, bound and f"{bound / 1e3:.1f}", pins)
    assert bound is not None and latency <= bound
    assert latency <= MONITOR_LATENCY_NS * 1e3
    assert pins == SAFE_PINS and later == SAFE_PINS and state == STATE_START
    assert cal_fail == 0


@cocotb.test()
async def reference_returns(dut):
    """The reference stops in lock and returns: REF_LOST set, a new band search, lock again."""
    params = typical()
    band, _ = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=151)
    await until_ready(analog, START_WAIT + SEARCH_CYCLES + ACQUIRE_LIMIT + SAR_CYCLES)
    await watch(analog, [], 4 * LOCK_WINDOW + 1)

    latency, bound = await stop_reference(analog)
    await Timer(1, "us")
    analog.reference_stopped = False
    await analog.wait_for(dut.u_seq.state, STATE_SEARCH, 16)
    monitor = await analog.read(ADDR_MONITOR)
    await until_ready(analog, SEARCH_CYCLES + ACQUIRE_LIMIT + SAR_CYCLES)
    status = await analog.read(ADDR_STATUS)
    kept = await analog.read(ADDR_MONITOR)
    await analog.write(ADDR_MONITOR, MONITOR_REF_LOST)
    cleared = await analog.read(ADDR_MONITOR)
    analog.stop()

    dut._log.info("hold %.1f ns after the last rise (bound %s ns), monitor %02x, then %02x and "
                  "%02x after the clear, band %d (expected %d), status %s", latency / 1e3,
                  bound and f"{bound / 1e3:.1f}", monitor, kept, cleared, int(dut.BAND.value),
                  band, status_text(status))
    assert bound is not None and latency <= bound
    assert monitor == MONITOR_REF_LOST and kept == MONITOR_REF_LOST and cleared == 0
    assert int(dut.BAND.value) == band
    assert status & (STATUS_LOCKED | STATUS_CLK_READY | STATUS_CAL_FAIL) == \
        STATUS_LOCKED | STATUS_CLK_READY


@cocotb.test()
async def reference_gap_in_count_window(dut):
    """The reference stops and returns inside one count window: the search restarts cleanly."""
    params = typical()
    band, counts = nearest_band(params, params.f_ref)
    analog = await bring_up(dut, params=params, seed=171)
    await analog.wait_for(dut.u_search.gate, 1, START_WAIT + 8)
    await watch(analog, [], WINDOW // 3)

    # The gap is a third of a window, so the counter would run on with the gate open
    analog.reference_stopped = True
    await Timer(WINDOW // 3 * 10, "ns")
    pins = safe_pins(dut)
    gate = int(dut.u_search.gate.value)
    analog.reference_stopped = False
    taken = await search_counts(analog, START_WAIT + SEARCH_CYCLES)
    await analog.wait_for(dut.LOCKED, 1, ACQUIRE_LIMIT)
    status = await analog.read(ADDR_STATUS)
    monitor = await analog.read(ADDR_MONITOR)
    analog.stop()

    dut._log.info("pins in the gap %s, windows %s, band %d (expected %d), monitor %02x, "
                  "status %s", pins, taken, int(dut.BAND.value), band, monitor,
                  status_text(status))
    assert pins == SAFE_PINS and gate == 0
    assert taken and taken[0][0] == 8, "new search does not start at band 8"
    for trial, count in taken:
        assert abs(count - counts[trial]) <= 1, f"band {trial}: {count} against {counts[trial]:.1f}"
    assert int(dut.BAND.value) == band and not status & STATUS_CAL_FAIL
    assert monitor == MONITOR_REF_LOST


@cocotb.test()
async def reference_lost_count_clock_dead(dut):
    """CNT_CLK dies during the hold: once the reference returns, the hold ends in CAL_FAIL with STUCK."""
    analog = await locked_and_ready(dut, seed=181)

    # Manual mode off, so that the sequence after the hold runs the search
    await analog.write(ADDR_CONTROL, 0x00)
    await stop_reference(analog)
    analog.cnt_clk_stopped = True
    await Timer(1, "us")
    analog.reference_stopped = False
    await analog.wait_for(dut.u_seq.state, STATE_SEARCH, HOLD_LIMIT + 16)
    waited = await analog.wait_for(dut.CAL_FAIL, 1, 2 * WATCHDOG)
    pins = safe_pins(dut)
    status = await analog.read(ADDR_STATUS)
    monitor = await analog.read(ADDR_MONITOR)
    analog.stop()

    dut._log.info("CAL_FAIL %d cycles after the search, status %s, monitor %02x", waited,
                  status_text(status), monitor)
    assert status & STATUS_STUCK and monitor == MONITOR_REF_LOST
    assert pins == SAFE_PINS
