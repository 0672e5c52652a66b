# ============================================================================
# harness.py  loop model in place of the analog around pll_ctrl
# ============================================================================

import collections
import copy
import heapq
import math
import random

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.loop import Loop
from model.params import rtl_constants, typical
from model.sequencer import ACQUIRE, FAILED, LOCKED, SEARCH, SETTLE, Sequencer

CONSTANTS = rtl_constants("logic/pll_ctrl_pkg.sv")

CNT_DIVIDE = 64

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------

ADDR_CONTROL = 0
ADDR_STATUS = 1
ADDR_STATE = 2
ADDR_BAND = 3
ADDR_COUNT_LOW = 4
ADDR_COUNT_HIGH = 5
ADDR_TRIM = 6
ADDR_MONITOR = 7

STATUS_LOCKED = 0x01
STATUS_CAL_FAIL = 0x02
STATUS_CLK_READY = 0x04
STATUS_SLIP = 0x08
STATUS_STUCK = 0x10
STATUS_ACQUIRE_TIMEOUT = 0x20
STATUS_COUNT_MISS = 0x40
STATUS_TRIM_FAIL = 0x80

MONITOR_REF_LOST = 0x01

STATE_START = 0
STATE_SEARCH = 1
STATE_ACQUIRE = 2
STATE_SETTLE = 3
STATE_TRIM = 4
STATE_LOCKED = 5
STATE_FAILED = 6

# The model's sequencer lumps the trim into LOCKED and starts at FLL_EN
MODEL_STATES = {STATE_SEARCH: SEARCH, STATE_ACQUIRE: ACQUIRE, STATE_SETTLE: SETTLE,
                STATE_TRIM: LOCKED, STATE_LOCKED: LOCKED, STATE_FAILED: FAILED}
MODEL_PINS = {"FLL_EN": "fll_en", "SSPD_EN": "sspd_en", "VCTRL_PRESET": "preset", "LOCKED": "locked",
              "FLAG_CLR": "flag_clr", "CAL_FAIL": "cal_fail", "CLK_READY": "clk_ready"}


# ----------------------------------------------------------------------------
# Duty cycle stand-ins
# ----------------------------------------------------------------------------

class LinearDuty:
    """Buffer duty against trim code, read through a comparator with offset."""

    def __init__(self, duty_at_nominal_pct, step_pct, offset_pct):
        self.duty_at_nominal_pct = duty_at_nominal_pct
        self.step_pct = step_pct
        self.offset_pct = offset_pct

    def duty_pct(self, trim):
        return self.duty_at_nominal_pct + self.step_pct * (trim - 32)

    def __call__(self, chop, trim):
        # Chopping swaps the sign of the comparator's own offset
        offset = self.offset_pct if chop == 0 else -self.offset_pct
        return self.duty_pct(trim) - 50.0 + offset > 0.0


class RecordedDuty:
    """Comparator decisions looked up from those that a bench recorded."""

    def __init__(self, rows):
        self.table = {(chop, trim): decision for chop, trim, decision in rows}

    def __call__(self, chop, trim):
        return self.table.get((chop, trim), False)


# ----------------------------------------------------------------------------
# Analog stand-in
# ----------------------------------------------------------------------------

class Analog:
    """Steps the loop model once a reference period and drives the pins."""

    def __init__(self, dut, params=None, band=8, f_ref=None, seed=1,
                 duty=None, vco_hz=None, cnt_clk_stopped=False, flag_stuck=False,
                 start_error_s=None, shadow=False):
        self.dut = dut
        self.params = params or typical()
        self.f_ref = f_ref or self.params.f_ref
        self.t_ref_ps = 1e12 / self.f_ref
        self.random = random.Random(seed)
        self.loop = Loop(self.params, band, f_ref=f_ref)
        self.duty = duty or LinearDuty(50.0, 0.2, 0.0)
        self.vco_hz = vco_hz
        self.cnt_clk_stopped = cnt_clk_stopped
        self.flag_stuck = flag_stuck

        self.flag = 0
        self.cnt_level = 0
        self.cnt_phase = self.random.random()
        self.duty_value = 0
        self.ref_cycles = 0
        self.logic_cycles = 0
        self.trace = []
        self.record = False
        self.events = []
        self.forced_pulses = 0
        self.fll_en = 0
        self.fll_rise = None
        self.snapshot = None
        self.start_error_s = start_error_s
        self.first_cycle = None
        self.last_errors = []
        self.sequence = 0
        self.task = None

        # The model's sequencer, run beside the RTL from the first FLL_EN on the same flag
        self.shadow_wanted = shadow
        self.shadow = None
        self.shadow_cycles = 0
        self.shadow_due = False
        self.shadow_trimmed = False
        self.shadow_mismatches = []

        # Reference and count clock controls for the monitor's cases
        self.reference_stopped = False
        self.last_logic_rise_ps = None
        self.cnt_offset_ps = None
        self.cnt_jitter_ps = 0
        self.cnt_rises_ps = collections.deque(maxlen=256)
        self.origin_ps = None
        self.monitor_lost = 0
        self.monitor_trips = 0

    # Pins at reset
    def drive_idle(self):
        dut = self.dut
        dut.CLK_LOGIC.value = 0
        dut.CNT_CLK.value = 0
        dut.HELPER_FLAG.value = 0
        dut.DUTY_CMP.value = 0
        dut.ADDR.value = 0
        dut.WDATA.value = 0
        dut.WE.value = 0

    def start(self):
        self.drive_idle()
        self.task = cocotb.start_soon(self.run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def at(self, time_ps, action):
        heapq.heappush(self.events, (time_ps, self.sequence, action))
        self.sequence += 1

    async def run(self):
        origin = get_sim_time("ps")
        self.origin_ps = origin
        self.at(origin, self.reference_edge)
        self.at(origin + self.t_ref_ps / 2, self.reference_step)
        while True:
            time_ps, _, action = heapq.heappop(self.events)
            # Edges land on the simulator's 1 ps grid, and the edge times that the
            # cases compare with are kept on the same grid.
            wait = round(time_ps) - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")
            action(time_ps)

    # CLK_LOGIC is the reference divided by two. A stopped reference freezes
    # it at its level, and it resumes on the next edge of the same sense.
    def reference_edge(self, time_ps):
        level = self.ref_cycles % 2 == 0
        if not self.reference_stopped:
            self.dut.CLK_LOGIC.value = int(level)
            if level:
                self.logic_cycles += 1
                self.last_logic_rise_ps = round(time_ps)
                if self.shadow is not None:
                    self.shadow.clock()
                    self.shadow_cycles += 1
                    self.shadow_due = True
        self.ref_cycles += 1
        self.at(time_ps + self.t_ref_ps, self.reference_edge)

    # Mid-period: outputs are settled and no logic edge is near
    def reference_step(self, time_ps):
        dut = self.dut
        band = int(dut.BAND.value)
        fll_en = int(dut.FLL_EN.value)
        sspd_en = int(dut.SSPD_EN.value)
        preset = int(dut.VCTRL_PRESET.value)
        flag_clr = int(dut.FLAG_CLR.value)

        # The monitor's verdict holds for a CNT_CLK period, longer than a step
        lost = int(dut.u_refmon.lost.value)
        if lost and not self.monitor_lost:
            self.monitor_trips += 1
        self.monitor_lost = lost

        # Loop state as FLL_EN rises, for a run of the model alone. A start
        # error is set by delaying the VCO from where the last two cycles say
        # the helper's error would be.
        if fll_en and not self.fll_en:
            if self.start_error_s is not None and len(self.last_errors) == 2:
                before, last = self.last_errors
                self.loop.kick(self.start_error_s - (2 * last - before))
            self.fll_rise = self.logic_cycles
            self.snapshot = copy.deepcopy(self.loop)
            if self.shadow_wanted and self.shadow is None:
                self.shadow = Sequencer(CONSTANTS)
                self.shadow_due = True
        self.fll_en = fll_en
        if self.shadow_due:
            self.compare_shadow()
            self.shadow_due = False

        # With no reference the PFD sees DIV alone and holds DND high, and
        # the sampler's pump gets no PUMP pulse
        if self.reference_stopped:
            if fll_en:
                params = self.params
                self.loop.v2 = max(self.loop.v2 - params.icp_down * self.t_ref_ps * 1e-12
                                   / params.c2_f, 0.0)
            fll_en = sspd_en = 0

        cycle = self.loop.step(band, fll_en, sspd_en, preset)
        if fll_en and self.first_cycle is None:
            self.first_cycle = cycle
        self.last_errors = (self.last_errors + [cycle.helper_error_s])[-2:]
        if self.record:
            self.trace.append(cycle)

        # Sticky flag, held clear while FLAG_CLR is high
        raised = cycle.helper_flag or self.flag_stuck or self.forced_pulses > 0
        if flag_clr:
            self.flag = 0
        elif raised:
            self.flag = 1
        if self.shadow is not None:
            self.shadow.analog(raised)
        self.forced_pulses = max(self.forced_pulses - 1, 0)
        dut.HELPER_FLAG.value = self.flag

        chop = int(dut.CHOP.value)
        trim = int(dut.TRIM.value)
        decision = int(bool(self.duty(chop, trim)))
        if decision != self.duty_value:
            self.duty_value = decision
            dut.DUTY_CMP.value = decision

        f_vco = self.vco_hz if self.vco_hz is not None else cycle.f_vco_hz
        self.schedule_count_clock(time_ps, f_vco)
        self.at(time_ps + self.t_ref_ps, self.reference_step)

    def compare_shadow(self):
        """The RTL's state and pins against the model's sequencer after the same logic edge. CLK_READY
        is compared from the edge after the trim is done, because the model takes the trim as done."""
        dut = self.dut
        shadow = self.shadow
        differences = []
        state = int(dut.u_seq.state.value)
        if MODEL_STATES.get(state) != shadow.state:
            differences.append(f"state {state} against {shadow.state}")
        trimmed = self.shadow_trimmed
        self.shadow_trimmed = bool(int(dut.u_seq.trimmed.value))
        for pin, name in MODEL_PINS.items():
            if pin == "CLK_READY" and not trimmed:
                continue
            if int(getattr(dut, pin).value) != int(getattr(shadow, name)):
                differences.append(f"{pin} {int(getattr(dut, pin).value)}")
        if differences:
            self.shadow_mismatches.append((self.shadow_cycles, differences))

    def schedule_count_clock(self, time_ps, f_vco):
        if self.cnt_clk_stopped:
            return
        if self.cnt_offset_ps is not None:
            self.schedule_locked_count_clock(time_ps)
            return
        halves_per_ps = f_vco / CNT_DIVIDE * 2 / 1e12
        start = self.cnt_phase
        end = start + halves_per_ps * self.t_ref_ps
        edge = math.floor(start) + 1
        while edge <= end:
            self.at(time_ps + (edge - start) / halves_per_ps, self.toggle_count_clock)
            edge += 1
        self.cnt_phase = end

    def toggle_count_clock(self, time_ps):
        self.cnt_level ^= 1
        self.dut.CNT_CLK.value = self.cnt_level
        if self.cnt_level:
            self.cnt_rises_ps.append(round(time_ps))

    def schedule_locked_count_clock(self, time_ps):
        """CNT_CLK at exactly half of CLK_LOGIC, rising cnt_offset_ps after a CLK_LOGIC rise."""
        half = 2 * self.t_ref_ps
        start = self.origin_ps + self.cnt_offset_ps
        edge = math.ceil((time_ps - start) / half)
        while start + edge * half < time_ps + self.t_ref_ps:
            jitter = self.random.uniform(-self.cnt_jitter_ps, self.cnt_jitter_ps)
            level = int(edge % 2 == 0)
            self.at(start + edge * half + jitter,
                    lambda when, level=level: self.set_count_clock(when, level))
            edge += 1

    def set_count_clock(self, time_ps, level):
        if level and not self.cnt_level:
            self.cnt_rises_ps.append(round(time_ps))
        self.cnt_level = level
        self.dut.CNT_CLK.value = level

    # ------------------------------------------------------------------------
    # Bus and sequencing helpers
    # ------------------------------------------------------------------------

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.CLK_LOGIC)

    async def reset(self, cycles=4):
        self.dut.RST_N.value = 0
        await self.cycles(cycles)
        await Timer(1, "ns")
        self.dut.RST_N.value = 1

        # The internal reset is released two edges later
        await self.cycles(2)

    async def write(self, addr, data):
        await RisingEdge(self.dut.CLK_LOGIC)
        await Timer(1, "ns")
        self.dut.ADDR.value = addr
        self.dut.WDATA.value = data
        self.dut.WE.value = 1
        await RisingEdge(self.dut.CLK_LOGIC)
        await Timer(1, "ns")
        self.dut.WE.value = 0

    async def read(self, addr):
        await RisingEdge(self.dut.CLK_LOGIC)
        await Timer(1, "ns")
        self.dut.ADDR.value = addr
        await RisingEdge(self.dut.CLK_LOGIC)
        await RisingEdge(self.dut.CLK_LOGIC)
        await Timer(1, "ns")
        return int(self.dut.RDATA.value)

    async def wait_for(self, signal, level=1, limit_cycles=20000):
        """Waits for a level, for at most a number of logic cycles."""
        for count in range(limit_cycles):
            if int(signal.value) == level:
                return count
            await RisingEdge(self.dut.CLK_LOGIC)
        raise AssertionError(f"{signal._name} not {level} within {limit_cycles} logic cycles")
