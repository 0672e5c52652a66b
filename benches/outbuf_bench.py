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

# The duty still settles with a time constant of about 3 ns after 11 ns, but
# reads within 0.05 % of the 13 to 18 ns window over 11 to 16 ns in every
# sample (tt), against a trim step of 0.16 %.
DUTY_STOP   = 16e-9
DUTY_FROM   = 11e-9
CLOCK_RISE  = 1.0e-9
DECIDE_READ = 2.5e-9
DECIDE_STOP = 2.6e-9

# The VCO stops after a whole number of periods. CLK_OUT must be still from
# 10 ns later, once the tank has rung down and the swing detector has parked
# the bias loop.
IDLE_STOP   = 16 * T_VCO
IDLE_FROM   = 15e-9
IDLE_RUN    = 25e-9
NEVER       = 1.0

# ----------------------------------------------------------------------------
# VCO run
# ----------------------------------------------------------------------------

VMID          = 0.9
VCTRL_RANGE   = (0.3, 1.5)
KICK          = 0.02
BANDS         = 16

# Where the search starts: the band nearest 3.2 GHz at VMID, and the mean of
# each tank side while swinging, from nominal runs of this bench. They only
# save runs, and every reading is checked. Other corners start mid-bank.
START         = {"tt": (6, 1.037, 1.027), "slow": (2, 1.031, 1.022), "fast": (11, 1.068, 1.055)}
START_ELSE    = (8, 1.04, 1.03)

# Frequency step of one band code, relative, and the VCO gain, which place
# the next band and the lock point's VCTRL. Each guess is checked by a run.
BAND_STEP     = 0.0105
KVCO          = 90e6

# Every run starts its kick on the means that the run before measured, so
# that the swing settles within a few ns.
# A reading is settled when the swing of each side over the two halves of
# the window agrees within SETTLED_SWING and the means within SETTLED_MEAN.
# The untrimmed duty moved by 0.2 % for 36 % more swing at tt.
VCO_STOP      = 7e-9
VCO_FROM      = 4e-9
LOCK_BAND     = 10e6
SETTLED_SWING = 0.005
SETTLED_MEAN  = 2e-3
LEAST_PERIODS = 6
HALF_PERIODS  = 3
BAND_TRIES    = 5
LOCK_TRIES    = 3

# The buffer, the sampler and div_buf pull the Norton tank off resonance,
# which took 16 % off its swing at tt. Each side's source current is the
# VCO's swing over SOURCE_GAIN, the gain of the loaded tank in nominal runs
# of this bench, and the untrimmed duty run then reads the swing at each tank
# node. Where it lies more than SOURCE_TOLERANCE from the VCO's, the source
# is scaled by the error and that run repeated.
SOURCE_GAIN      = {"tt": (0.8405, 0.8465), "slow": (0.8157, 0.8229), "fast": (0.8587, 0.8641)}
SOURCE_ELSE      = (0.84, 0.85)
SOURCE_TOLERANCE = 0.005
SOURCE_TRIES     = 3

MARKER = "outbuf_bench_step_done"

# Runs keep only the vectors that they write. The operating point table that
# guides the next run lists every node all the same.
TRIM_VECTORS = ("v(clk_out)", "v(vco_p)", "v(vco_n)", "v(duty_cmp)")

# Nodes held by an initial condition in outbuf_top.sp, left out of the nodesets,
# and the nodes whose state follows CHOP and the latch's initial condition
FORCED   = {"xdet.ripple", "xdet.average", "xdet.above", "xdet.below", "xbuf.peak"}
DETECTOR = ("xdet.", "duty_cmp", "chop", "c0")

NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such vector|Too (few|many) parameters|could not find")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, so that every run keeps the sample's mismatch.

    nodes maps each node that the deck sets by .nodeset to the parameter holding its value. A run
    passes the operating point that it is given as those values, by default that of the run before.
    """

    def __init__(self, folder, deck, nodes=None):
        self.folder = folder
        self.log = open(folder / f"{deck.stem}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.nodes = nodes or {}
        self.params = {}
        self.guess = {}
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

    def tran(self, name, params, stop, vectors, guess=None):
        guess = self.guess if guess is None else guess
        params = {self.nodes[node]: value for node, value in guess.items() if node in self.nodes} | params
        changes = [f"alterparam {key} = {value:.9g}" for key, value in params.items()
                   if self.params.get(key) != value]
        self.params |= params
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        text = self.send([*changes, "reset", f"tran {MAX_STEP:.4g} {stop:.6g} 0 {MAX_STEP:.4g}",
                          f"wrdata {path.name} " + " ".join(vectors), "destroy all"])
        self.guess = operating_point(text)
        return waveform.read_wrdata(path, vectors)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        if self.process.wait() != 0:
            raise BenchError(f"ngspice exit code {self.process.returncode}")


def operating_point(text):
    """Node voltages of the last operating point table that ngspice printed before a transient."""
    tables = text.split("Initial Transient Solution")
    if len(tables) < 2:
        raise BenchError("a transient printed no operating point table")
    found = {}
    for line in tables[-1].split("\n"):
        words = line.split()
        if len(words) == 2 and "#" not in words[0]:
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                continue
    if not found:
        raise BenchError("the operating point table holds no node")
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def write_deck(path, title, includes, params, nodesets=None, saves=()):
    nodesets = nodesets or {}
    lines = [title,
             *(f".include {include}" for include in includes[:-1]),
             *(f".param {key} = {value:.9g}" for key, value in params.items()),
             *(f".param {nodesets[node][0]} = {nodesets[node][1]:.9g}" for node in nodesets),
             f".include {includes[-1]}",
             *(f".nodeset v({node})={{{name}}}" for node, (name, _) in nodesets.items()),
             *([".save " + " ".join(saves)] if saves else []),
             ".option method=trap",
             ".control", "set num_threads=1", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def trim_bits(code):
    return {f"bit{bit}": (code >> bit) & 1 for bit in range(BITS)}


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


# ----------------------------------------------------------------------------
# Tank reading
# ----------------------------------------------------------------------------

def vertex(time, value, index):
    """Extreme of the parabola through a sample and its two neighbours."""
    index = min(max(index, 1), time.size - 2)
    span = time[index - 1:index + 2] - time[index]
    a, b, c = np.polyfit(span / np.ptp(span), value[index - 1:index + 2], 2)
    return float(c - b * b / (4 * a)) if a != 0 else float(value[index])


def tank_reading(time, vco_p, vco_n, start, stop, least=LEAST_PERIODS):
    """Frequency, and each side's peak swing and mean, over the whole periods inside [start, stop].

    A period runs from one rise of VCO_P - VCO_N through zero to the next. The swing is half the
    mean distance from each period's highest to its lowest point, each found on a parabola through
    the samples about it.
    """
    time, vco_p, vco_n = (np.asarray(array, dtype=float) for array in (time, vco_p, vco_n))
    rises = waveform.within(waveform.crossings(time, vco_p - vco_n, 0.0, "rise"), start, stop)
    if rises.size < least + 1:
        raise BenchError(f"the VCO does not oscillate: {max(rises.size - 1, 0)} periods from "
                         f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    reading = {"frequency": (rises.size - 1) / (rises[-1] - rises[0])}
    for side, wave in (("p", vco_p), ("n", vco_n), ("diff", vco_p - vco_n)):
        highs, lows = [], []
        for first, last in zip(rises[:-1], rises[1:]):
            inside = np.flatnonzero((time >= first) & (time < last))
            if inside.size < 3:
                raise BenchError(f"fewer than three samples in the VCO period at {first * 1e9:.3f} ns")
            highs.append(vertex(time, wave, inside[np.argmax(wave[inside])]))
            lows.append(vertex(time, wave, inside[np.argmin(wave[inside])]))
        reading[f"swing_{side}"] = (np.mean(highs) - np.mean(lows)) / 2
        reading[f"mean_{side}"] = measure.window_mean(time, wave, rises[0], rises[-1])
    return reading


def settling(time, vco_p, vco_n, start, stop):
    """The reading over [start, stop], and how far the readings of its two halves differ."""
    whole = tank_reading(time, vco_p, vco_n, start, stop)
    middle = (start + stop) / 2
    early = tank_reading(time, vco_p, vco_n, start, middle, HALF_PERIODS)
    late = tank_reading(time, vco_p, vco_n, middle, stop, HALF_PERIODS)
    change = {"swing": max(abs(late[key] / early[key] - 1) for key in ("swing_p", "swing_n")),
              "mean": max(abs(late[key] - early[key]) for key in ("mean_p", "mean_n"))}
    return whole, change


# ----------------------------------------------------------------------------
# VCO run: lock band and lock point
# ----------------------------------------------------------------------------

class Oscillator:
    def __init__(self, session):
        self.session = session
        self.runs = 0

    def read(self, band, vctrl, means):
        start = {"start_p": means[0] + KICK, "start_n": means[1] - KICK}
        wave = self.session.tran(f"vco_{self.runs}", band_bits(band) | {"vctrl": vctrl} | start, VCO_STOP,
                                 ["v(vco_p)", "v(vco_n)"])
        self.runs += 1
        return settling(wave["time"], wave["v(vco_p)"], wave["v(vco_n)"], VCO_FROM, VCO_STOP)

    def lock_band(self, corner):
        """Band nearest F_VCO at VMID, as the band search picks it, with its reading there.

        Frequency falls as the code rises. The search moves by the bands that BAND_STEP predicts
        until a band lies within half a step of F_VCO or two neighbours bracket it.
        """
        band, *means = START.get(corner, START_ELSE)
        found = {}
        for _ in range(BAND_TRIES):
            found[band] = self.read(band, VMID, means)
            means = (found[band][0]["mean_p"], found[band][0]["mean_n"])
            error = found[band][0]["frequency"] / F_VCO - 1
            neighbour = band + (1 if error > 0 else -1)
            if abs(error) <= BAND_STEP / 2 or not 0 <= neighbour < BANDS:
                return band, found[band]
            if neighbour in found:
                band = min((band, neighbour), key=lambda code: abs(found[code][0]["frequency"] - F_VCO))
                return band, found[band]
            band = int(np.clip(band + np.sign(error) * max(1, round(abs(error) / BAND_STEP)), 0, BANDS - 1))
        raise BenchError(f"no band within half a step of {F_VCO / 1e9} GHz in {BAND_TRIES} runs: " + ", ".join(
            f"band {code} {reading['frequency'] / 1e9:.4f} GHz" for code, (reading, _) in found.items()))

    def lock_point(self, corner):
        """Settled reading in the lock band at the VCTRL where it runs within LOCK_BAND of F_VCO."""
        band, (reading, change) = self.lock_band(corner)
        vctrl, slope = VMID, KVCO
        for attempt in range(LOCK_TRIES + 1):
            settled = change["swing"] <= SETTLED_SWING and change["mean"] <= SETTLED_MEAN
            if settled and abs(reading["frequency"] - F_VCO) <= LOCK_BAND:
                return band, vctrl, reading, change
            if attempt == LOCK_TRIES:
                break
            last, frequency = vctrl, reading["frequency"]
            vctrl = float(np.clip(last + (F_VCO - frequency) / slope, *VCTRL_RANGE))
            reading, change = self.read(band, vctrl, (reading["mean_p"], reading["mean_n"]))
            if vctrl != last:
                secant = (reading["frequency"] - frequency) / (vctrl - last)
                slope = secant if 0.5 < secant / KVCO < 2 else slope
        raise BenchError(f"band {band}: no settled reading within {LOCK_BAND / 1e6:.0f} MHz of {F_VCO / 1e9} GHz "
                         f"in {self.runs} runs (last {reading['frequency'] / 1e9:.5f} GHz at {vctrl:.3f} V, "
                         f"swing halves {change['swing'] * 100:.2f} % apart, means {change['mean'] * 1e3:.1f} mV)")


def vco_drive(folder, corner, vdd, header, netlist):
    deck = write_deck(folder / "outbuf_vco.sp", f"* todsspll outbuf VCO at {corner}",
                      [header, netlist, ROOT / "benches/vco_loaded.sp", ROOT / "benches/outbuf_vco.sp"],
                      {"vdd": vdd, "vctrl": VMID, "start_p": vdd / 2, "start_n": vdd / 2} | band_bits(0),
                      saves=("v(vco_p)", "v(vco_n)"))
    session = Session(folder, deck)
    oscillator = Oscillator(session)
    band, vctrl, reading, change = oscillator.lock_point(corner)
    session.close()

    print(f"vco_band = {band}")
    print(f"vco_vctrl_v = {vctrl:.4f}")
    print(f"vco_freq_ghz = {reading['frequency'] / 1e9:.5f}")
    print(f"vco_swing_p_v = {reading['swing_p']:.4f}")
    print(f"vco_mean_p_v = {reading['mean_p']:.4f}")
    print(f"vco_swing_n_v = {reading['swing_n']:.4f}")
    print(f"vco_mean_n_v = {reading['mean_n']:.4f}")
    print(f"vco_swing_diff_v = {reading['swing_diff']:.4f}")
    print(f"vco_settle_swing_pct = {change['swing'] * 100:.3f}")
    print(f"vco_settle_mean_mv = {change['mean'] * 1e3:.2f}")
    print(f"vco_runs = {oscillator.runs}")
    return reading


# ----------------------------------------------------------------------------
# Duty at a code and comparator decision
# ----------------------------------------------------------------------------

class Trim:
    """Duty runs and decisions, each run guided by the operating points of the closest runs before.

    At fast the operating point of the run before still left ngspice to gmin stepping in a third of
    the runs. The buffer's nodes now follow the last duty run, or the last run at the same code,
    and the detector's nodes the last run with the same CHOP and latch state.
    """

    def __init__(self, session, vdd, source):
        self.session = session
        self.vdd = vdd
        self.source = source
        self.duties = {}
        self.points = {}
        self.latches = {}
        self.state = (0, 0)
        self.above = 0

    def tran(self, name, code, params, stop, vectors, like):
        self.state = (params.get("chop", self.state[0]), params.get("above", self.state[1]))
        guess = dict(self.points.get(like, self.session.guess))
        guess |= self.latches.get(self.state, {})
        wave = self.session.tran(name, trim_bits(code) | self.source | params, stop, vectors, guess)
        found = self.session.guess
        self.points[code] = found
        if like == "duty":
            self.points["duty"] = found
        self.latches[self.state] = {node: value for node, value in found.items() if node.startswith(DETECTOR)}
        return wave

    def duty(self, code):
        if code not in self.duties:
            wave = self.tran(f"duty_{code}", code, {}, DUTY_STOP, ["v(clk_out)", "v(vco_p)", "v(vco_n)"], "duty")
            kept = wave["time"] >= DUTY_FROM
            time, clock = wave["time"][kept], wave["v(clk_out)"][kept]
            self.duties[code] = (measure.duty_cycle(time, clock, self.vdd / 2),
                                 duty.cycle_mean(time, clock, self.vdd / 2), wave)
        return self.duties[code][:2]

    def decide(self, chop, code):
        _, mean = self.duty(code)
        params = {"chop": chop, "vavg": mean, "above": self.above}
        wave = self.tran(f"decide_{chop}_{code}", code, params, DECIDE_STOP, ["v(duty_cmp)"], code)
        above = duty.logic_level(wave["time"], wave["v(duty_cmp)"], self.vdd, DECIDE_READ)

        # DUTY_CMP follows the latch's above node with CHOP low and its below
        # node with CHOP high.
        self.above = int(not above) if chop else int(above)
        return above

    def idle_edges(self, code):
        wave = self.tran("idle", code, {"tstop": IDLE_STOP}, IDLE_RUN, ["v(clk_out)"], code)
        kept = wave["time"] >= IDLE_FROM
        time, clock = wave["time"][kept], wave["v(clk_out)"][kept]
        return waveform.crossings(time, clock, self.vdd / 2, "both").size


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

def trim_deck(folder, corner, vdd, header, netlist, drive, nodesets=None):
    params = ({"vdd": vdd, "vcm_p": drive["mean_p"], "vcm_n": drive["mean_n"], "swing_p": drive["swing_p"],
               "swing_n": drive["swing_n"], "fvco": F_VCO, "tclk": CLOCK_RISE, "chop": 0, "vavg": vdd / 2,
               "above": 0, "tstop": NEVER} | trim_bits(UNTRIMMED))
    return write_deck(folder / "outbuf.sp", f"* todsspll outbuf at {corner}",
                      [header, netlist, ROOT / "benches/outbuf_top.sp"], params, nodesets, TRIM_VECTORS)


def guided_session(folder, corner, vdd, header, netlist, source):
    """The trim session, with every free node set to a first operating point.

    A first session finds the nodes and the untrimmed code's operating point. In the trim session
    every run then starts from the operating point of a run before. Without a guess ngspice found
    each operating point only by gmin stepping, a quarter of the sample's time.
    """
    deck = trim_deck(folder, corner, vdd, header, netlist, source)
    first = Session(folder, deck.rename(folder / "outbuf_start.sp"))
    first.tran("start", {}, MAX_STEP, ["v(clk_out)"])
    first.close()
    nodes = {node: f"guess{index}" for index, node in enumerate(sorted(set(first.guess) - FORCED))}
    nodesets = {node: (name, first.guess[node]) for node, name in nodes.items()}
    deck = trim_deck(folder, corner, vdd, header, netlist, source, nodesets)
    return Session(folder, deck, nodes)


def untrimmed_duty(trim, drive):
    """Duty at the untrimmed code with the tank source scaled until each side swings as the VCO does."""
    for trim.source_runs in range(1, SOURCE_TRIES + 1):
        untrimmed, _ = trim.duty(UNTRIMMED)
        wave = trim.duties[UNTRIMMED][2]
        seen = tank_reading(wave["time"], wave["v(vco_p)"], wave["v(vco_n)"], DUTY_FROM, DUTY_STOP)
        ratio = {side: drive[f"swing_{side}"] / seen[f"swing_{side}"] for side in ("p", "n")}
        if all(abs(value - 1) <= SOURCE_TOLERANCE for value in ratio.values()):
            return untrimmed, seen
        trim.source = {f"swing_{side}": trim.source[f"swing_{side}"] * ratio[side] for side in ("p", "n")}
        del trim.duties[UNTRIMMED]
    raise BenchError(f"the tank source gave VCO_P {seen['swing_p']:.4f} V and VCO_N {seen['swing_n']:.4f} V of swing "
                     f"against the VCO's {drive['swing_p']:.4f} V and {drive['swing_n']:.4f} V")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None

    drive = vco_drive(folder, corner, vdd, header, netlist)
    gains = dict(zip(("p", "n"), SOURCE_GAIN.get(corner, SOURCE_ELSE)))
    source = {f"swing_{side}": drive[f"swing_{side}"] / gain for side, gain in gains.items()}
    session = guided_session(folder, corner, vdd, header, netlist, drive | source)
    trim = Trim(session, vdd, source)
    untrimmed, seen = untrimmed_duty(trim, drive)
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

    print(f"source_gain_p = {drive['swing_p'] / trim.source['swing_p']:.4f}")
    print(f"source_gain_n = {drive['swing_n'] / trim.source['swing_n']:.4f}")
    print(f"source_runs = {trim.source_runs}")
    print(f"drive_swing_p_v = {seen['swing_p']:.4f}")
    print(f"drive_mean_p_v = {seen['mean_p']:.4f}")
    print(f"drive_swing_n_v = {seen['swing_n']:.4f}")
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
