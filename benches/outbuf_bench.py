#!/usr/bin/env python3
# ============================================================================
# outbuf_bench.py  duty trim of the output buffer, one sample
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import duty, measure, waveform  # noqa: E402
from model.sar import chopped_trim, trim_failed  # noqa: E402

# ----------------------------------------------------------------------------
# Source, run lengths and steps
# ----------------------------------------------------------------------------

F_VCO       = 3.2e9
T_VCO       = 1 / F_VCO
MAX_STEP    = T_VCO / 50
BITS        = 6
UNTRIMMED   = 32

# The first duty run starts from a guessed state and settles the bias loop
# (time constant about 2 ns) from scratch. Each later run starts from the
# steady state predicted for its code from the codes already run, so it only
# settles the prediction's error. The second code has one code to go on and
# the tap's slope per code at tt on the nominal sample, so it runs longer.
FIRST_RUN   = 18e-9
SECOND_RUN  = 10e-9
LATER_RUN   = 4e-9
DUTY_READ   = 5e-9
LATER_READ  = 2e-9
TAP_SLOPE   = -2.1e-3

# The comparator's latch and preamplifier start reset and settled from the
# operating point, so a short low phase of CLK_LOGIC suffices.
CLOCK_RISE  = 0.5e-9
DECIDE_READ = 2.0e-9
DECIDE_STOP = 2.1e-9

# The VCO stops after a whole number of periods. CLK_OUT must be still from
# 10 to 20 ns later, once the tank has rung down and the swing detector has
# parked the bias loop. The run starts in the steady state of the trimmed
# code, so a few periods of drive suffice before the stop.
IDLE_STOP   = 4 * T_VCO
IDLE_FROM   = IDLE_STOP + 10e-9
IDLE_RUN    = IDLE_STOP + 20e-9
NEVER       = 1.0

# Peak differential swing of the VCO in the band nearest 3.2 GHz at a VCTRL
# of 0.9 V, from hand runs of the VCO schematic with its tank loads.
SWING_V = {
    "tt":               1.25,
    "slow":             0.96,
    "fast":             1.48,
    "fast_hot_low":     1.22,
    "ss_passives_low":  1.06,
    "ff_passives_high": 1.36,
    # The VCO did not start at slow_cold within 60 ns in band 8, so the
    # buffer is driven there with the slow corner's swing.
    "slow_cold":        0.96,
}

MARKER = "outbuf_bench_step_done"
NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such vector|Too (few|many) parameters|could not find")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so that every run keeps the sample's mismatch."""

    def __init__(self, folder, deck):
        self.folder = folder
        self.log = open(folder / "outbuf.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.params = {}
        self.send([])

    def send(self, commands):
        # The prompt repeats each command, so only a line that is exactly the
        # marker ends the step.
        self.process.stdin.write("".join(f"{line}\n" for line in commands) + f"echo {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise BenchError(f"ngspice ended during {commands}; see {self.log.name}")
            if line.strip() == MARKER:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if found := NGSPICE_ERROR.search(text):
            raise BenchError(f"ngspice failed ({found.group(0).strip()}) during {commands}; see {self.log.name}")
        return text

    def tran(self, name, params, stop, vectors):
        changes = [f"alterparam {key} = {value:.9g}" for key, value in params.items()
                   if self.params.get(key) != value]
        self.params |= params
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.send([*changes, "reset", f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
                   f"wrdata {path.name} " + " ".join(vectors), "destroy all"])
        return waveform.read_wrdata(path, list(vectors))

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        if self.process.wait() != 0:
            raise BenchError(f"ngspice exit code {self.process.returncode}")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def write_deck(folder, corner, vdd, header, netlist):
    if corner not in SWING_V:
        raise BenchError(f"no VCO swing known for corner {corner!r}")
    params = ({"vdd": vdd, "vcm": vdd / 2, "swing": SWING_V[corner], "fvco": F_VCO, "tclk": CLOCK_RISE,
               "chop": 0, "vavg": vdd / 2, "above": 0, "tstop": NEVER}
              | trim_bits(UNTRIMMED) | start_guess(vdd))
    lines = [f"* todsspll outbuf at {corner}",
             f".include {header}",
             f".include {netlist}",
             *(f".param {key} = {value:.9g}" for key, value in params.items()),
             f".include {ROOT}/benches/outbuf_top.sp",
             ".option method=trap",
             ".control", "set num_threads=1", ".endc", ".end"]
    deck = folder / "outbuf.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def trim_bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(BITS)}


# ----------------------------------------------------------------------------
# Steady state of the buffer
# ----------------------------------------------------------------------------

# deck parameter and vector of each state variable
STATE = {
    "state_tap":    "v(xbuf.tap)",
    "state_in":     "v(xbuf.in)",
    "state_first":  "v(xbuf.first)",
    "state_second": "v(xbuf.second)",
    "state_third":  "v(xbuf.third)",
    "state_fourth": "v(xbuf.fourth)",
    "state_out":    "v(clk_out)",
    "state_peak":   "v(xbuf.peak)",
    "state_follow": "v(xbuf.gp)",
    "coil_p":       "i(ltank_p)",
    "coil_n":       "i(ltank_n)",
}
RUN_VECTORS = ["v(vco_p)", *STATE.values()]


def start_guess(vdd):
    """Mid-rail nodes and a still tank, for the first run only."""
    return {name: (0.0 if name.startswith("coil") else vdd / 2) for name in STATE} | {"phase": 0.0}


def steady_state(wave, phase, vdd, start):
    """State at the last rise of VCO_P through VCM after start, with the drive phase there."""
    rises = waveform.crossings(wave["time"], wave["v(vco_p)"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size == 0:
        raise BenchError("VCO_P did not rise through VCM in the read window")
    at = rises[-1]
    state = {name: float(np.interp(at, wave["time"], wave[vector])) for name, vector in STATE.items()}

    # Kept within 180 degrees of zero so that the states of two codes interpolate.
    turns = phase / 360 + at * F_VCO
    state["phase"] = 360 * (turns - round(turns))
    return state


def predicted_state(states, code):
    """Linear in the code through the two nearest codes run, or the one code and the nominal tap slope."""
    nearest = sorted(states, key=lambda known: (abs(known - code), known))
    if len(nearest) == 1:
        state = dict(states[nearest[0]])
        shift = TAP_SLOPE * (code - nearest[0])
        state["state_tap"] += shift
        state["state_in"] += shift
        return state
    a, b = nearest[:2]
    weight = (code - a) / (b - a)
    return {name: states[a][name] + weight * (states[b][name] - states[a][name]) for name in states[a]}


# ----------------------------------------------------------------------------
# Duty at a code and comparator decision
# ----------------------------------------------------------------------------

class Trim:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.duties = {}
        self.states = {}
        self.above = 0

    def duty(self, code):
        if code not in self.duties:
            if not self.states:
                start, stop, read = start_guess(self.vdd), FIRST_RUN, DUTY_READ
            elif len(self.states) == 1:
                start, stop, read = predicted_state(self.states, code), SECOND_RUN, DUTY_READ
            else:
                start, stop, read = predicted_state(self.states, code), LATER_RUN, LATER_READ
            wave = self.session.tran(f"duty_{code}", trim_bits(code) | start, stop, RUN_VECTORS)
            kept = wave["time"] >= stop - read
            time, clock = wave["time"][kept], wave["v(clk_out)"][kept]
            self.duties[code] = (measure.duty_cycle(time, clock, self.vdd / 2),
                                 duty.cycle_mean(time, clock, self.vdd / 2))
            self.states[code] = steady_state(wave, start["phase"], self.vdd, stop - read)
        return self.duties[code]

    def decide(self, chop, code):
        _, mean = self.duty(code)
        params = trim_bits(code) | self.states[code] | {"chop": chop, "vavg": mean, "above": self.above}
        wave = self.session.tran(f"decide_{chop}_{code}", params, DECIDE_STOP, ["v(duty_cmp)"])
        above = duty.logic_level(wave["time"], wave["v(duty_cmp)"], self.vdd, DECIDE_READ)

        # DUTY_CMP follows the latch's above node with CHOP low and its below
        # node with CHOP high.
        self.above = int(not above) if chop else int(above)
        return above

    def idle_edges(self, code):
        self.duty(code)
        params = trim_bits(code) | self.states[code] | {"tstop": IDLE_STOP}
        wave = self.session.tran("idle", params, IDLE_RUN, ["v(clk_out)"])
        kept = wave["time"] >= IDLE_FROM
        time, clock = wave["time"][kept], wave["v(clk_out)"][kept]
        return waveform.crossings(time, clock, self.vdd / 2, "both").size


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None

    deck = write_deck(folder, corner, vdd, header, netlist)
    session = Session(folder, deck)
    trim = Trim(session, vdd)
    untrimmed, _ = trim.duty(UNTRIMMED)
    code, c0, c1, visits = chopped_trim(trim.decide, BITS)
    trimmed, _ = trim.duty(code)
    idle = trim.idle_edges(code)
    session.close()

    with open(folder / "sar_decisions.txt", "w") as stream:
        seed = os.environ.get("SIGNOFF_SEED") or "none (nominal)"
        stream.write(f"# outbuf bench at {corner}, seed {seed}\n")
        for chop, visited, above in visits:
            stream.write(f"{chop} {visited} {int(above)}\n")
        stream.write(f"# final c0={c0:02d} c1={c1:02d} trim={code:02d}\n")

    print(f"duty_untrimmed_pct = {untrimmed:.4f}")
    print(f"duty_pct = {trimmed:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_c0 = {c0}")
    print(f"trim_c1 = {c1}")
    print(f"trim_at_end = {int(trim_failed(code, BITS))}")
    print(f"idle_edges = {idle}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, OSError) as error:
        print(f"outbuf_bench: {error}", file=sys.stderr)
        sys.exit(1)
