# ============================================================================
# sequencer.py  pll_ctrl's lock windows and handover around the loop
# ============================================================================

from dataclasses import dataclass, field

import numpy as np

from model.loop import Loop

ACQUIRE, SETTLE, LOCKED, SEARCH, FAILED = "acquire", "settle", "locked", "search", "failed"

SETTLE_BAND_S = 2e-12
TAIL_CYCLES = 200

# A repeated band search: four count windows, each with about eight logic cycles of handshake across
# the count clock. The RTL took 4125 to 4130 cycles from VMID in the cocotb case helper_never_quiet.
SEARCH_WINDOWS = 4
SEARCH_HANDSHAKE_CYCLES = 8


@dataclass
class LockRun:
    locked_s: float              # FLL_EN to LOCKED, nan if never
    settled_s: float             # FLL_EN to the phase staying within 2 ps of its final value
    handover_s: float            # FLL_EN to SSPD_EN
    final_phase_s: float
    state: str
    phase_errors: np.ndarray = field(repr=False)
    helper_flags: np.ndarray = field(repr=False)

    @property
    def lock_time_s(self):
        return max(self.locked_s, self.settled_s)


class Sequencer:
    """The acquisition part of pll_ctrl at logic-clock resolution, from FLL_EN onwards.

    HELPER_FLAG is sticky and cleared by FLAG_CLR, passes two synchroniser stages, and is judged one
    logic cycle after each window ends, as in the RTL. LOCKED here is the RTL's entry into the trim
    state, where LOCKED rises, and the trim is taken as done. CLK_READY falls on the edge after the
    synchronised flag rises in lock and returns after a quiet window, and any flagged window in lock
    sets the sticky SLIP bit.

    The acquisition timer restarts on each entry into ACQUIRE from outside ACQUIRE and SETTLE. Its
    first expiry in ACQUIRE hands over and starts a second bound, a later one repeats the band search
    ACQUIRE_RETRIES times, and the last ends in FAILED with CAL_FAIL. The repeated search holds VCTRL
    at VMID for search_cycles and returns to the same band. The failed state holds VCTRL at VMID with
    the helper off, as the RTL does.
    """

    def __init__(self, constants):
        self.window = constants["LOCK_WINDOW_CYCLES"]
        self.handover_windows = constants["HANDOVER_QUIET_WINDOWS"]
        self.locked_windows = constants["LOCKED_QUIET_WINDOWS"]
        self.loss_windows = constants["LOSS_FLAGGED_WINDOWS"]
        self.acquire_limit = constants["ACQUIRE_LIMIT_CYCLES"]
        self.acquire_retries = constants["ACQUIRE_RETRIES"]
        self.search_cycles = SEARCH_WINDOWS * (constants["COUNT_WINDOW_CYCLES"] + SEARCH_HANDSHAKE_CYCLES)
        self.timer_limit = max(constants["START_WAIT_CYCLES"], self.acquire_limit)

        # State on the first logic edge with FLL_EN high
        self.state = ACQUIRE
        self.phase = 1
        self.primed = False
        self.flag_clr = False
        self.window_done = False
        self.window_flagged = False
        self.flag = False
        self.synchroniser = [False, False]
        self.quiet = 0
        self.flagged = 0
        self.timer = 1
        self.forced = False
        self.retries = 0
        self.search_left = 0
        self.fll_en = True
        self.preset = False
        self.sspd_en = False
        self.locked = False
        self.clk_ready = False
        self.last_quiet = False
        self.slip = False
        self.acquire_timeout = False
        self.cal_fail = False

    @property
    def bound_cycles(self):
        """Logic cycles from FLL_EN after which the sequence has locked or failed: two bounds an
        acquisition, and a search before each repeat."""
        return ((self.acquire_retries + 1) * 2 * self.acquire_limit + self.acquire_retries * self.search_cycles
                + 2 * self.window)

    def analog(self, helper_flag):
        """HELPER_FLAG after one reference period."""
        if self.flag_clr:
            self.flag = False
        elif helper_flag:
            self.flag = True

    def clock(self):
        """One rising edge of CLK_LOGIC: every register from the values before it."""
        last = self.phase == self.window - 1
        flag = self.synchroniser[1]
        quiet_window = self.window_done and not self.window_flagged
        flagged_window = self.window_done and self.window_flagged
        handover = quiet_window and self.quiet + 1 >= self.handover_windows
        settled = quiet_window and self.quiet + 1 >= self.locked_windows
        loss = flagged_window and self.flagged + 1 >= self.loss_windows
        expired = self.timer >= self.acquire_limit - 1
        force = self.state == ACQUIRE and expired and not self.forced
        retry = SEARCH if self.retries < self.acquire_retries else FAILED
        windows_on = self.state in (ACQUIRE, SETTLE, LOCKED)

        state = self.state
        if state == ACQUIRE:
            state = SETTLE if force else retry if expired else SETTLE if handover else ACQUIRE
        elif state == SETTLE:
            state = retry if expired else ACQUIRE if loss else LOCKED if settled else SETTLE
        elif state == LOCKED and loss:
            state = ACQUIRE
        elif state == SEARCH and self.search_left <= 1:
            state = ACQUIRE

        # Timers, retries and window counts
        entry = state == ACQUIRE and self.state not in (ACQUIRE, SETTLE)
        if entry or force:
            self.timer = 0
        elif self.timer < self.timer_limit:
            self.timer += 1
        if entry:
            self.forced = False
        elif force:
            self.forced = True
        if state == LOCKED:
            self.retries = 0
        elif expired and self.state in (ACQUIRE, SETTLE) and state == SEARCH:
            self.retries += 1
        if state == SEARCH and self.state != SEARCH:
            self.search_left = self.search_cycles
        elif self.state == SEARCH:
            self.search_left -= 1
        if state != self.state or flagged_window:
            self.quiet = 0
        elif quiet_window:
            self.quiet += 1
        if state != self.state or quiet_window:
            self.flagged = 0
        elif flagged_window:
            self.flagged += 1

        # Registered outputs follow the state before the edge
        self.sspd_en = self.state in (SETTLE, LOCKED)
        self.locked = self.state == LOCKED
        self.fll_en = windows_on
        self.preset = self.state in (SEARCH, FAILED)
        self.clk_ready = self.state == LOCKED and self.last_quiet and not flag
        self.cal_fail = self.acquire_timeout
        self.slip = self.slip or (self.state == LOCKED and flagged_window)
        if state == FAILED and self.state in (ACQUIRE, SETTLE):
            self.acquire_timeout = True
        if flag:
            self.last_quiet = False
        elif self.window_done:
            self.last_quiet = not self.window_flagged
        elif not windows_on:
            self.last_quiet = False

        # Lock windows, stopped and FLAG_CLR held high outside the acquisition, and the flag's
        # synchroniser
        if windows_on:
            self.window_flagged = flag
            self.window_done = self.primed and self.phase == 1
            self.flag_clr = last
            self.primed = self.primed or last
            self.phase = 0 if last else self.phase + 1
        else:
            self.window_flagged = self.window_done = self.primed = False
            self.flag_clr = True
            self.phase = 0
        self.synchroniser = [self.flag, self.synchroniser[0]]
        self.state = state


def lock_run(params, constants, band=None, start_offset_hz=0.0, start_phase_s=0.0, f_ref=None, cycles=1500):
    """One acquisition from VCTRL at VMID, the VCO start_offset_hz off its band, lag start_phase_s.

    Returns the sequence's times, measured from FLL_EN, and the sampler's error each reference period.
    """
    shifted = params.shifted(start_offset_hz) if start_offset_hz else params
    band = params.nearest_band(f_ref) if band is None else band
    loop = Loop(shifted, band, phase_s=start_phase_s, f_ref=f_ref)
    sequencer = Sequencer(constants)
    t_ref = loop.t_ref

    errors, flags = [], []
    locked_s = handover_s = np.nan
    for index in range(cycles):
        cycle = loop.step(band, sequencer.fll_en, sequencer.sspd_en, sequencer.preset)
        errors.append(cycle.phase_error_s)
        flags.append(cycle.helper_flag)
        sequencer.analog(cycle.helper_flag)
        if index % 2 == 1:
            sequencer.clock()
            now = (index + 1) * t_ref
            if np.isnan(handover_s) and sequencer.sspd_en:
                handover_s = now
            if np.isnan(locked_s) and sequencer.locked:
                locked_s = now
            if sequencer.state == FAILED:
                break

    errors = np.array(errors)
    final = float(np.mean(errors[-TAIL_CYCLES // 4:]))
    outside = np.flatnonzero(np.abs(errors - final) > SETTLE_BAND_S)
    settled_s = (outside[-1] + 1) * t_ref if outside.size else 0.0
    if outside.size and outside[-1] >= errors.size - TAIL_CYCLES:
        settled_s = np.nan
    return LockRun(locked_s=locked_s, settled_s=settled_s, handover_s=handover_s, final_phase_s=final,
                   state=sequencer.state, phase_errors=errors, helper_flags=np.array(flags))
