#!/usr/bin/env python3
# ============================================================================
# outbuf_bench.py  duty trim of the output buffer, one sample
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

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

DUTY_STOP   = 18e-9
DUTY_FROM   = 13e-9
CLOCK_RISE  = 1.0e-9
DECIDE_READ = 2.5e-9
DECIDE_STOP = 2.6e-9

# The VCO stops after a whole number of periods. CLK_OUT must be still from
# 10 ns later, once the tank has rung down and the swing detector has parked
# the bias loop.
IDLE_STOP   = 32 * T_VCO
IDLE_FROM   = 20e-9
IDLE_RUN    = 30e-9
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

# Operating point guess of each run, from the first point of the run before
START = {"vtap": "v(xbuf.tap)", "vin": "v(xbuf.in)"}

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
        self.start = {}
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
        params = self.start | params
        changes = [f"alterparam {key} = {value:.9g}" for key, value in params.items()
                   if self.params.get(key) != value]
        self.params |= params
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.send([*changes, "reset", f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
                   f"wrdata {path.name} " + " ".join([*vectors, *START.values()]), "destroy all"])
        wave = waveform.read_wrdata(path, [*vectors, *START.values()])
        self.start = {key: float(wave[vector][0]) for key, vector in START.items()}
        return wave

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
               "chop": 0, "vavg": vdd / 2, "above": 0, "tstop": NEVER, "vtap": vdd / 2, "vin": vdd / 2}
              | trim_bits(UNTRIMMED))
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
# Duty at a code and comparator decision
# ----------------------------------------------------------------------------

class Trim:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.duties = {}
        self.above = 0

    def duty(self, code):
        if code not in self.duties:
            wave = self.session.tran(f"duty_{code}", trim_bits(code), DUTY_STOP, ["v(clk_out)"])
            kept = wave["time"] >= DUTY_FROM
            time, clock = wave["time"][kept], wave["v(clk_out)"][kept]
            self.duties[code] = (measure.duty_cycle(time, clock, self.vdd / 2),
                                 duty.cycle_mean(time, clock, self.vdd / 2))
        return self.duties[code]

    def decide(self, chop, code):
        _, mean = self.duty(code)
        params = trim_bits(code) | {"chop": chop, "vavg": mean, "above": self.above}
        wave = self.session.tran(f"decide_{chop}_{code}", params, DECIDE_STOP, ["v(duty_cmp)"])
        above = duty.logic_level(wave["time"], wave["v(duty_cmp)"], self.vdd, DECIDE_READ)

        # DUTY_CMP follows the latch's above node with CHOP low and its below
        # node with CHOP high.
        self.above = int(not above) if chop else int(above)
        return above

    def idle_edges(self, code):
        wave = self.session.tran("idle", trim_bits(code) | {"tstop": IDLE_STOP}, IDLE_RUN, ["v(clk_out)"])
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
