# ============================================================================
# sequences.py  handover, parked starts and slips on the model's sequencer
# ============================================================================

import copy
from dataclasses import dataclass, field

import numpy as np

from model.compare import lock_vctrl
from model.loop import Loop
from model.sequencer import LOCKED, Sequencer

HANDOVER_SHARES = (-0.95, -0.5, 0.0, 0.5, 0.95)
SLIP_DELAYS     = 8
LOCK_PERIODS    = 1500
QUIET_PERIODS   = 200
WATCH_WINDOWS   = 24
READY_WINDOWS   = 4


# ----------------------------------------------------------------------------
# Loop and sequencer together
# ----------------------------------------------------------------------------

class Run:
    """The loop model under the model's sequencer, stepped one logic cycle (two reference periods) at
    a time, with what the sequencer showed after each edge. A repeated band search returns to the
    same band."""

    def __init__(self, params, constants, band, vctrl=None, phase_s=0.0):
        self.loop = Loop(params, band, vctrl=vctrl, phase_s=phase_s)
        self.sequencer = Sequencer(constants)
        self.cycles = []
        self.outputs = []

    def step(self):
        sequencer = self.sequencer
        for _ in range(2):
            cycle = self.loop.step(self.loop.band, sequencer.fll_en, sequencer.sspd_en, sequencer.preset)
            sequencer.analog(cycle.helper_flag)
            self.cycles.append(cycle)

        # The edge judges the window whose verdict the registers hold before it
        judged = sequencer.window_done
        flagged = sequencer.window_flagged
        sequencer.clock()
        self.outputs.append((sequencer.state, sequencer.locked, sequencer.clk_ready,
                             None if not judged else flagged))

    def run(self, logic_cycles):
        for _ in range(logic_cycles):
            self.step()

    def mark(self):
        """Indices from which later steps are read."""
        return len(self.cycles), len(self.outputs)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass
class Handover:
    name: str
    locked_s: float          # FLL_EN to LOCKED, nan if never
    held: bool               # LOCKED to the end of the run
    flagged_after: int       # flagged windows after LOCKED
    cal_fail: bool = False   # FAILED with CAL_FAIL within the sequencer's bound
    forced: bool = False     # handed over at the first expiry of the acquisition bound
    parked: bool = False     # started in the flag's band ahead of the pump

    @property
    def passed(self):
        return np.isfinite(self.locked_s) and self.held and self.flagged_after == 0 and not self.cal_fail

    def fault(self):
        if self.cal_fail:
            return "CAL_FAIL on a reference inside the bands"
        if not np.isfinite(self.locked_s):
            return "never LOCKED"
        if not self.held:
            return "LOCKED fell"
        return f"{self.flagged_after} flagged windows after LOCKED"


@dataclass
class Slip:
    name: str
    direction: int           # +1 delays the VCO by one period, -1 advances it
    delay_cycles: int        # logic cycles from the window's opening to the slip
    held: bool               # state LOCKED throughout
    ready_dropped: bool
    ready_back: bool         # CLK_READY high through the last READY_WINDOWS windows
    slip_bit: bool
    verdicts: list = field(repr=False)
    first_burst_periods: int = 0
    second_burst_after: int = 0      # periods from the slip to the next flag after the first burst, 0 if none
    peak_error_s: float = 0.0        # sampler's largest error past its lock point after the first burst

    @property
    def flagged_windows_max(self):
        longest = count = 0
        for flagged in self.verdicts:
            count = count + 1 if flagged else 0
            longest = max(longest, count)
        return longest

    @property
    def passed(self):
        return self.held and self.ready_dropped and self.ready_back and self.slip_bit

    def fault(self):
        faults = []
        if not self.held:
            faults.append("LOCKED fell")
        if not self.ready_dropped:
            faults.append("CLK_READY stayed high")
        if not self.ready_back:
            faults.append("CLK_READY did not return")
        if not self.slip_bit:
            faults.append("SLIP not set")
        return ", ".join(faults)


# ----------------------------------------------------------------------------
# Sequences
# ----------------------------------------------------------------------------

def handover(params, constants, band, name, vctrl=None, helper_error_s=0.0):
    """One acquisition from the helper's error at FLL_EN, run to LOCKED or CAL_FAIL within the
    sequencer's whole bound, and watched for QUIET_PERIODS after LOCKED."""
    run = Run(params, constants, band, vctrl=vctrl, phase_s=helper_error_s - params.helper_offset_s)
    sequencer = run.sequencer

    locked_at = None
    for _ in range(sequencer.bound_cycles):
        run.step()
        if sequencer.locked:
            locked_at = len(run.outputs)
            break
        if sequencer.cal_fail:
            break
    if locked_at is None:
        return Handover(name, np.nan, False, 0, cal_fail=sequencer.cal_fail, forced=sequencer.forced)

    forced = sequencer.forced
    run.run(QUIET_PERIODS // 2)
    after = run.outputs[locked_at:]
    held = all(locked for _, locked, _, _ in after)
    flagged = sum(1 for _, _, _, verdict in after if verdict)
    return Handover(name, locked_at * 2 / params.f_ref, held, flagged, forced=forced)


def park_bands(params):
    """Helper errors (low, high) between which HELPER_FLAG sets and no pulse reaches the pump, on each
    side where the flag trips ahead of the least pulse. An acquisition that ends there on frequency
    stays flagged with no charge moving."""
    bands = []
    dead_zone = params.dead_zone_s
    if params.flag_margin_up_s < params.min_pulse_up_s:
        bands.append((dead_zone + params.flag_margin_up_s, dead_zone + params.min_pulse_up_s))
    if params.flag_margin_down_s < params.min_pulse_down_s:
        bands.append((-dead_zone - params.min_pulse_down_s, -dead_zone - params.flag_margin_down_s))
    return bands


def locked_run(params, constants, band):
    """A run started at the lock point and left LOCKED with CLK_READY high, or None if it never gets
    there. The slips start from it, apart from the acquisition that the handovers judge."""
    run = Run(params, constants, band, vctrl=lock_vctrl(params, band))
    run.run(LOCK_PERIODS // 2)
    sequencer = run.sequencer
    if sequencer.state != LOCKED or not sequencer.clk_ready:
        return None
    return run


def slip(start, params, direction, delay_cycles, name):
    """A one-period slip delay_cycles into a lock window of a locked run, watched for WATCH_WINDOWS.

    The flagged windows are counted on a twin run whose sequencer never declares a loss of lock, so
    that they give the loop's own bursts whatever LOSS_FLAGGED_WINDOWS is.
    """
    run = copy.deepcopy(start)
    sequencer = run.sequencer
    window = sequencer.window

    # After an edge that leaves phase 0 the window's first cycle, with FLAG_CLR high, begins
    run.step()
    while sequencer.phase != delay_cycles % window:
        run.step()
    first_cycle, first_output = run.mark()
    run.loop.kick(direction / params.f_target)
    twin = copy.deepcopy(run)
    twin.sequencer.loss_windows = WATCH_WINDOWS + 1
    run.run(WATCH_WINDOWS * window)
    twin.run(WATCH_WINDOWS * window)

    states, _, ready, _ = zip(*run.outputs[first_output:])
    verdicts = [verdict for *_, verdict in twin.outputs[first_output:] if verdict is not None]
    tail = READY_WINDOWS * window
    result = Slip(name, direction, delay_cycles, held=all(state == LOCKED for state in states),
                  ready_dropped=not all(ready), ready_back=all(ready[-tail:]), slip_bit=sequencer.slip,
                  verdicts=verdicts)

    # First burst and what follows it, on the twin
    cycles = twin.cycles[first_cycle:]
    flags = np.array([cycle.helper_flag for cycle in cycles])
    errors = np.array([cycle.phase_error_s for cycle in cycles])
    quiet = np.flatnonzero(~flags)
    end = int(quiet[0]) if quiet.size else flags.size
    result.first_burst_periods = end
    later = np.flatnonzero(flags[end:])
    result.second_burst_after = int(end + later[0]) if later.size else 0

    # The burst pulls the VCO back towards its old lock point, and the filter's charge carries it past
    past = -direction * errors[end:]
    result.peak_error_s = float(max(np.max(past), 0.0)) if past.size else 0.0
    return result


def slip_delays(constants):
    window = constants["LOCK_WINDOW_CYCLES"]
    return [index * window // SLIP_DELAYS for index in range(SLIP_DELAYS)]


def run_sequences(params, constants, band):
    """Handovers, starts parked in the flag's band ahead of the pump, and one-period slips each way at
    SLIP_DELAYS delays across a lock window.

    Returns the handovers with the parked starts, and the slips. A slip that finds no locked start is a
    failed slip.
    """
    vlock = lock_vctrl(params, band)
    handovers = []
    for share in HANDOVER_SHARES:
        error = share * params.dead_zone_s
        handovers.append(handover(params, constants, band, f"handover from VMID at {share:+.2f} D",
                                  helper_error_s=error))
        handovers.append(handover(params, constants, band, f"handover on frequency at {share:+.2f} D",
                                  vctrl=vlock, helper_error_s=error))
    for low, high in park_bands(params):
        error = (low + high) / 2
        case = handover(params, constants, band, f"parked on frequency at {error * 1e12:+.1f} ps",
                        vctrl=vlock, helper_error_s=error)
        case.parked = True
        handovers.append(case)

    start = locked_run(params, constants, band)
    slips = []
    for direction in (1, -1):
        for delay in slip_delays(constants):
            name = f"slip {'late' if direction > 0 else 'early'} {delay} cycles into a window"
            if start is None:
                slips.append(Slip(name, direction, delay, False, False, False, False, []))
            else:
                slips.append(slip(start, params, direction, delay, name))
    return handovers, slips


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(handovers, slips, constants):
    cases = handovers + slips
    locked = [case.locked_s for case in handovers if np.isfinite(case.locked_s)]
    return {
        "loss_flagged_windows": constants["LOSS_FLAGGED_WINDOWS"],
        "sequences": len(cases),
        "failed_sequences": sum(1 for case in cases if not case.passed),
        "parked_starts": sum(1 for case in handovers if case.parked),
        "forced_handovers": sum(1 for case in handovers if case.forced),
        "sequence_lock_us_max": max(locked) * 1e6 if locked else float("nan"),
        "slip_flagged_windows_max": max(case.flagged_windows_max for case in slips),
        "slip_first_burst_periods_max": max(case.first_burst_periods for case in slips),
        "slip_peak_error_ps": max(case.peak_error_s for case in slips) * 1e12,
    }


def summary(handovers, slips, constants):
    """Lines for the bench: one for each failed sequence, then the figures."""
    lines = [f"failed sequence: {case.name}: {case.fault()}" for case in handovers + slips if not case.passed]
    for name, value in figures(handovers, slips, constants).items():
        lines.append(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return lines
