#!/usr/bin/env python3
# ============================================================================
# loop_bench.py  closed-loop transistor bench and its presets
# ============================================================================

import os
import re
import multiprocessing
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import measure, waveform  # noqa: E402
from loop_model import LoopModelError, lock_model_error, lock_set, model_error  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and run lengths
# ----------------------------------------------------------------------------

F_REF         = 200e6
RATIO         = 16
T_REF         = 1 / F_REF
T_VCO         = T_REF / RATIO
F_TARGET      = RATIO * F_REF
REF_DELAY     = 12e-9
REF_EDGE      = 100e-12
PROBE_STOP    = 15e-9
PROBE_FROM    = 8e-9
PRESET_SPAN   = 20e-9
ENABLE_AT     = 60e-9
SETTLE_STOP   = 120e-9
RELEASE_SPAN  = 4e-9
RELEASE_TRIES = 4
KICK          = 0.02
MAX_STEP      = 6e-12
SSPD_DELAY    = 0.4e-9
RELEASE       = 0.2e-9
FLL_DELAY     = 2 * T_REF
HELPER_AMPS   = 0.8e-3
NUDGES        = (0.0, 1e-3, -1e-3, 2e-3, -2e-3)
SETTLE_BAND   = 2e-12
STOP_BAND     = 1e-12
FREE_SPAN     = 25e-9
CHECK_EVERY   = 2

# The closed loop goes on until its last LOCK_CYCLES have settled, in steps
# of CHECK_EVERY reference cycles, and never past LONGEST. The spur is read
# from the last SPUR_CYCLES of them. It runs where CLOSED_LOOP is 1 in the
# environment (make's loop target), and the specification's two runs
# otherwise.
START_ERROR   = -45e-12
LOCK_CYCLES   = 40
SPUR_CYCLES   = 10
LONGEST       = 1.0e-6
CLOSED_LOOP   = "LOOP_CLOSED"

# VCO nodes behind AC couplings, which settle over tens to hundreds of ns
# once the tank swings: the nfet gate, the two varactor segments' channels,
# the upper segment's bias, and the bank's switch nodes, which the off bits
# hold through their bias resistors.
SLOW_NODES = {
    "gate":      "xpll.xvco_core.gate_n",
    "channel_p": "xpll.xvco_core.var_p",
    "channel_n": "xpll.xvco_core.var_n",
    "low_p":     "xpll.xvco_core.var_low_p",
    "low_n":     "xpll.xvco_core.var_low_n",
    "divider":   "xpll.xvco_core.bias_v",
} | {f"bank_{side}{bit}": f"xpll.xvco_core.xbank.{side}{bit}" for bit in range(4) for side in ("sp", "sn")}

VECTORS = {
    "vdiff":  "v(xpll.vco_p)-v(xpll.vco_n)",
    "vctrl":  "v(vctrl)",
    "upd":    "v(xpll.upd)",
    "dnd":    "v(xpll.dnd)",
    "supply": "i(vdd)",
    "strb":   "v(xpll.strb)",
    "div":    "v(xpll.div)",
    "refp":   "v(xpll.refp)",
}
SAVES = ".save v(xpll.vco_p) v(xpll.vco_n) v(vctrl) v(xpll.upd) v(xpll.dnd) i(vdd) v(xpll.strb) v(xpll.div) v(xpll.refp)"
DIVIDER_TRIES = 3

VCO_TOP     = ROOT / "benches/loop_vco.sp"
VCO_CIRCUIT = (ROOT / "benches/vco_loaded.sp",)

# ----------------------------------------------------------------------------
# Specification's two runs
# ----------------------------------------------------------------------------

# The settling run enables its pumps after three reference cycles have
# cleared the PFD's power-up state, and goes on until its last LOCK_CYCLES
# have settled. The transistor cycles hold HELD_CYCLES at the settling run's
# lock point for the spur, then STEP_CYCLES after a reference step of
# STEP_BY for the model. Where their free VCO runs more than FREE_LIMIT off
# before the enables, they start again with VCTRL corrected, FREE_TRIES
# times at most.
SETTLE_TOP       = ROOT / "benches/loop_settle.sp"
BEHAVIOURAL      = ROOT / "benches/vco_behavioural.sp"
CHECK_TOP        = ROOT / "benches/vco_behavioural_check.sp"
SETTLE_ENABLE_AT = 35e-9
SETTLE_LONGEST   = 1.5e-6
SOURCE_OHMS      = 10
CHECK_OFFSET     = 10e-3
DRIFT_LIMIT      = 0.1e-12
SLOPE_SPAN       = 20e-12
HELD_CYCLES      = 10
STEP_CYCLES      = 10
STEP_BY          = 15e-12
FREE_LIMIT       = 20e-6
FREE_TRIES       = 2
SAMPLER_VECTORS  = {"vs_p": "v(xpll.vs_p)", "vs_n": "v(xpll.vs_n)", "pump": "v(xpll.pump)"}
TANK_VECTORS     = {"vco_p": "v(xpll.vco_p)", "vco_n": "v(xpll.vco_n)"}
HELPER_VECTORS   = {"refd": "v(xpll.xpfd_dz.refd)"}

NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such vector|Too (few|many) parameters")


class BenchError(RuntimeError):
    pass


class OperatingPointError(BenchError):
    pass


class FreeRunError(BenchError):
    def __init__(self, figures):
        super().__init__(f"the free VCO ran {(figures['frequency'] / F_TARGET - 1) * 1e6:.1f} ppm off before the enables")
        self.figures = figures


class DividerStateError(BenchError):
    def __init__(self, periods):
        super().__init__(f"the divider started {periods} VCO periods away from the preset's state")
        self.periods = periods


def progress(text):
    print(f"{Path(sys.argv[0]).stem}: {text}", file=sys.stderr, flush=True)


def child_cpu():
    """CPU seconds of every ngspice run that has ended so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Runner:
    """Writes and runs the decks of one bench: the circuit files, the parameters, then the top deck."""

    def __init__(self, top=ROOT / "benches/loop_top.sp", circuit=(ROOT / "analog/pll_analog.spice",), settings=None,
                 tank=("xpll.vco_p", "xpll.vco_n"), inner="xpll."):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.top = Path(top)
        self.circuit = [Path(path) for path in circuit]
        self.settings = settings or {}
        self.tank = tank
        self.inner = inner
        self.guess = {}
        self.guided = False

    def write(self, name, params, initial, saves, control):
        settings = {"band0": 0, "band1": 0, "band2": 0, "band3": 0, "sspd_en": 0, "fll_en": 0,
                    "tdref": REF_DELAY, "tsspd": SSPD_DELAY, "tfll": REF_DELAY + FLL_DELAY, "vctrl_force": 0.9, "trelease": RELEASE,
                    "rforce": 1e12, "switch_on": 100, "tstep": 1.0, "tstep_by": 0.0} | self.settings | params
        lines = [f"* todsspll {name} at {self.corner}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 *(f".include {path}" for path in self.circuit),
                 *(f".param {key}={value:.12g}" for key, value in settings.items()),
                 f".include {self.top}",
                 ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
                 *self.nodesets(initial),
                 saves,
                 ".control", "set num_threads=1", "option klu", *control, ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def nodesets(self, initial):
        """Nodesets at the last converged operating point, for the nodes that initial leaves free.

        Only nodes inside the PLL are set, since a node driven by sources alone has no entry that KLU
        can load a nodeset into.
        """
        if not self.guided:
            return []
        values = [f"v({node})={value:.6g}" for node, value in self.guess.items() if node not in initial]
        return [(".nodeset " if index == 0 else "+ ") + " ".join(values[index:index + 8])
                for index in range(0, len(values), 8)]

    def attempts(self):
        """Guided by the last operating point first where there is one, then by ngspice's stepping alone."""
        return (True, False) if self.guess else (False,)

    def remember(self, text):
        """Keeps the PLL's nodes from the last operating point table in a log, for later nodesets."""
        tables = text.split("Initial Transient Solution")
        if len(tables) < 2:
            raise BenchError("a converged run printed no operating point table")
        found = {}
        for line in tables[-1].split("\n"):
            words = line.split()
            if len(words) == 2 and words[0].startswith(self.inner) and "#" not in words[0]:
                found[words[0]] = float(words[1])
        if not found:
            raise BenchError("the operating point table holds no node of the PLL")
        self.guess = found

    def deck(self, name, params, initial, saves, control):
        path = self.write(name, params, initial, saves, [*control, "quit"])
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, text=True,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            for line in process.stdout:
                stream.write(line)
                stop_transient_op(process, name, log, line)
            code = process.wait()
        text = log.read_text(errors="replace")
        check(name, log, text, code)
        self.remember(text)
        return text

    def kick(self):
        """A start with the tank nodes KICK either side of mid-rail.

        The start forces a current through the coil, and with 0.1 V each side the whole deck had no
        operating point at fast at many VCTRL values. The tank swings fully 3 ns after a 20 mV kick.
        """
        return {self.tank[0]: self.vdd / 2 + KICK, self.tank[1]: self.vdd / 2 - KICK}

    def vco_only(self):
        """A runner of the VCO with its tank loads alone, for the band probe."""
        # Only the core's nodes are kept, because vco_loaded holds the sampler's strobes and the trim
        # inputs at sources, whose nodes KLU takes no nodeset for (out of memory in the probe).
        return Runner(top=VCO_TOP, circuit=VCO_CIRCUIT, settings={"rforce": 100}, tank=("vco_p", "vco_n"),
                      inner="xpll.xvco.")

    def guide_vco(self, alone):
        """Takes the VCO core's nodes from the operating point of a VCO-only run as this deck's guess.

        The bank's switch nodes are the ones that the stepping fails on (the note on the fast preset
        run), so the first run of this deck is guided by them.
        """
        self.guess = {node.replace("xpll.xvco.", "xpll.xvco_core.", 1): value for node, value in alone.guess.items()
                      if node.startswith("xpll.xvco.")}


def stop_transient_op(process, name, log, line):
    """Ends a run that has fallen back on ngspice's transient operating point.

    When source stepping fails, ngspice runs a 10 us transient of the whole deck in its place, which
    went on for over 16 minutes at fast. Setting its step to zero with the optran command turns it
    off, but also made source stepping fail where it had converged. The run is ended instead, and
    nudged() retries a few millivolts away.
    """
    if "Transient op started" in line:
        process.kill()
        process.wait()
        raise OperatingPointError(f"no operating point in {name}, only ngspice's transient one; see {log}")


def check(name, log, text, code=0):
    if "operating point could not be simulated" in text:
        raise OperatingPointError(f"no operating point in {name}; see {log}")
    if code != 0 or (found := NGSPICE_ERROR.search(text)):
        where = found.group(0) if code == 0 else f"exit code {code}"
        raise BenchError(f"ngspice failed in {name} ({where}); see {log}")


class Session:
    """ngspice in pipe mode, so that a transient can be paused, read and resumed."""

    def __init__(self, runner, name, params, initial, saves):
        self.name = name
        path = runner.write(name, params, initial, saves, [])
        self.log_path = runner.folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=runner.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def command(self, *lines):
        self.count += 1
        marker = f"loop_bench_mark_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            stop_transient_op(self.process, self.name, self.log_path, line)
            if line.strip() == marker:
                self.log.flush()
                joined = "".join(text)
                check(self.name, self.log_path, joined)
                return joined
            text.append(line)
        self.log.flush()
        check(self.name, self.log_path, "".join(text), self.process.wait())
        raise BenchError(f"ngspice stopped in {self.name}; see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def mosfet_count(runner, top="pll_analog"):
    """MOSFETs under one instance of top, from the netlists that the deck includes."""
    files = [Path(runner.netlist), *runner.circuit, runner.top]
    text = "\n".join(path.read_text(errors="replace") for path in files)
    text = re.sub(r"\n\+", " ", text)
    parts, inside = {}, None
    for line in text.split("\n"):
        words = re.sub(r"\s\$.*|;.*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = parts.setdefault(words[1].lower(), [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None and words[0][0] in "xX":
            model = next((word for word in reversed(words) if "=" not in word), "").lower()
            inside.append(model)

    def count(name, depth=0):
        if depth > 20:
            raise BenchError(f"{name} holds itself")
        total = 0
        for model in parts.get(name, []):
            if re.fullmatch(r"sky130_fd_pr__(special_)?[np]fet_\w+", model):
                total += 1
            elif model in parts:
                total += count(model, depth + 1)
        return total

    return count(top)


def nudged(runner, run, vctrl):
    """run(vctrl), retried a millivolt or two away where ngspice finds no operating point.

    The operating point of the whole deck, with its latches and a kicked tank, converges by source
    stepping alone at some VCTRL presets and at others not at all. Each run is first guided by
    nodesets at the last converged operating point, and then left to the stepping. A millivolt moves
    the VCO by about 0.1 MHz.
    """
    for step in NUDGES:
        for guided in runner.attempts():
            runner.guided = guided
            try:
                return run(vctrl + step), vctrl + step
            except OperatingPointError as error:
                how = "guided" if guided else "stepped"
                progress(f"{error} ({how}, VCTRL {vctrl + step:.4f} V)")
                failure = error
            finally:
                runner.guided = False
    raise failure


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def tran(stop, step=MAX_STEP):
    return f"tran {step:.3g} {stop:.12g} 0 {step:.3g}"


# ----------------------------------------------------------------------------
# Band probe
# ----------------------------------------------------------------------------

def probe(runner, name, points):
    """Free-running frequency at each (band, vctrl) point, with the pumps off and VCTRL forced.

    Where a point has no operating point, every point is moved by the same nudge, and the VCTRL
    values used are returned with the frequencies.
    """
    def run(step):
        control = []
        for index, (band, vctrl) in enumerate(points):
            for bit, level in band_bits(band).items():
                control.append(f"alter v{bit} dc = {level * runner.vdd:.6g}")
            control += [f"alter vforce dc = {vctrl + step:.6g}", tran(PROBE_STOP),
                        f"wrdata {name}_{index}.txt v({runner.tank[0]})-v({runner.tank[1]})", "destroy all"]
        runner.deck(name, {"rforce": 100, "switch_on": 1e12}, runner.kick(), ".save " + " ".join(f"v({node})" for node in runner.tank),
                    control)
        return step

    _, step = nudged(runner, run, 0.0)
    found = []
    for index in range(len(points)):
        data = waveform.read_wrdata(runner.folder / f"{name}_{index}.txt", ["vdiff"])
        rising = waveform.within(waveform.crossings(data["time"], data["vdiff"], 0.0, "rise"), PROBE_FROM, PROBE_STOP)
        if rising.size < 10:
            raise BenchError(f"{name}: the VCO does not oscillate at band {points[index][0]}, VCTRL {points[index][1]} V")
        found.append(measure.frequency_from_crossings(rising))
    return np.array(found), np.array([vctrl + step for _, vctrl in points])


def choose_band(runner):
    """Band nearest the target at mid VCTRL, then VCTRL on that band's curve, probed on the VCO alone.

    The bank adds a nearly equal capacitance per code, so 1/f^2 is close to linear in the code and
    the two end codes place the band. The chosen band's own curve then confirms it. The probe reads
    the VCO 8 to 15 ns after it starts, some 0.1 % below its settled frequency, which the presets
    correct. The runner's deck is then guided by the probe's VCO core.
    """
    alone = runner.vco_only()
    middle = 0.9
    codes = np.array([0, 15])
    ends, _ = probe(alone, "probe_spread", [(code, middle) for code in codes])
    if not ends[1] < ends[0]:
        raise BenchError(f"frequency does not fall with the band code ({ends / 1e9} GHz)")
    share = (F_TARGET ** -2 - ends[0] ** -2) / (ends[1] ** -2 - ends[0] ** -2)
    band = int(np.clip(np.rint(codes[0] + share * (codes[1] - codes[0])), 0, 15))
    for code, frequency in zip(codes, ends):
        print(f"f_band{code}_ghz = {frequency / 1e9:.5f}")

    hertz, volts = probe(alone, "probe_band", [(band, volt) for volt in (0.6, middle, 1.2)])
    runner.guide_vco(alone)
    for volt, frequency in zip(volts, hertz):
        print(f"f_preset_{volt * 1000:.0f}mv_ghz = {frequency / 1e9:.5f}")
    if not np.all(np.diff(hertz) > 0):
        raise BenchError(f"band {band}: frequency does not rise with VCTRL ({hertz / 1e9} GHz)")
    vctrl = float(np.interp(F_TARGET, hertz, volts, left=np.nan, right=np.nan))
    if not np.isfinite(vctrl):
        slope = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
        vctrl = float(np.clip(volts[1] + (F_TARGET - hertz[1]) / slope, 0.3, 1.5))
    slopes = np.diff(hertz) / np.diff(volts)
    kvco = float(slopes[0] if vctrl < volts[1] else slopes[1])
    print(f"preset_band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    return band, vctrl, kvco, (volts, hertz)


# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------

def release_levels(runner, name, band, vctrl, initial):
    """Means of the VCO's slow nodes just after a start from initial, over RELEASE_SPAN."""
    vectors = {key: f"v({node})" for key, node in SLOW_NODES.items()}
    control = [tran(RELEASE_SPAN), f"wrdata {name}.txt " + " ".join(vectors.values())]
    runner.deck(name, band_bits(band) | {"vctrl_force": vctrl}, initial, ".save " + " ".join(vectors.values()), control)
    data = waveform.read_wrdata(runner.folder / f"{name}.txt", list(vectors))
    return {key: measure.window_mean(data["time"], data[key], RELEASE_SPAN / 4, RELEASE_SPAN) for key in SLOW_NODES}


def settled_start(runner, band, vctrl, run):
    """Initial conditions that continue a free run's settled state, with the tank kicked.

    The VCO's AC-coupled nodes settle once the tank swings, and the frequency moves by 0.25 % while
    they do. Runs that started from the operating point measured a frequency that was still moving
    by 40 ppm a nanosecond, and the closed loop chased it for hundreds of ns. With the bank's off bits
    on their own stiff level the slowest of them, the bank's switch nodes, settle with a time
    constant of about 14 ns, and every node lay within 1 mV of its final mean from 70 ns on (tt), so
    the settling run stops at SETTLE_STOP. Later runs start with these nodes at the means of that
    run's last PRESET_SPAN. The kick
    and the first cycles move them by tens of mV when the start is released, so each start value
    is corrected by what a short run shows, four times (twice left 10 to 22 mV on the varactor
    channels of the two-segment varactor).
    """
    data, (start, stop) = run["data"], run["window"]
    initial = {}
    for key, sign in (("vco_p", 1), ("vco_n", -1)):
        initial[f"xpll.{key}"] = measure.window_mean(data["time"], data[key], start, stop) + sign * KICK
    settled = {key: measure.window_mean(data["time"], data[key], start, stop) for key in SLOW_NODES}
    initial |= {node: settled[key] for key, node in SLOW_NODES.items()}
    for attempt in range(RELEASE_TRIES):
        name = f"preset_release_{attempt}"
        found, vctrl = nudged(runner, lambda volts: release_levels(runner, name, band, volts, initial), vctrl)
        error = {key: found[key] - settled[key] for key in SLOW_NODES}
        progress("start of the slow nodes off by " + ", ".join(f"{key} {value * 1e3:.1f} mV" for key, value in error.items()))
        for key, node in SLOW_NODES.items():
            initial[node] -= error[key]
    for key in SLOW_NODES:
        print(f"settled_{key}_v = {settled[key]:.4f}")
    print(f"release_error_mv = {max(abs(value) for value in error.values()) * 1e3:.2f}")
    return initial


def free_run(runner, name, band, vctrl, initial, shift=0.0, stop=ENABLE_AT):
    """The pumps off and VCTRL held by the filter from its preset: frequency, and edge timing for a zero shift.

    The figures come from the last PRESET_SPAN of the run. The reference starts after the VCO and
    the divider have started. The divider's state is then fixed before the first reference edge
    changes the simulator's time steps, so the closed-loop run finds the divider where this run
    found it.
    """
    vectors = {"vco_p": "v(xpll.vco_p)", "vco_n": "v(xpll.vco_n)", "strb": "v(xpll.strb)", "refp": "v(xpll.refp)",
               "div": "v(xpll.div)"} | {key: f"v({node})" for key, node in SLOW_NODES.items()}
    control = [tran(stop), f"wrdata {name}.txt " + " ".join(vectors.values())]
    params = band_bits(band) | {"vctrl_force": vctrl, "tdref": REF_DELAY + shift, "tfll": REF_DELAY + shift + FLL_DELAY}
    runner.deck(name, params, initial, ".save " + " ".join(vectors.values()), control)
    data = waveform.read_wrdata(runner.folder / f"{name}.txt", list(vectors))
    return free_figures(runner, name, data, shift, stop)


def free_figures(runner, name, data, shift, stop):
    """A free run's figures from its waveforms."""
    half = runner.vdd / 2
    start, middle = stop - PRESET_SPAN, stop - PRESET_SPAN / 2
    vco = waveform.crossings(data["time"], data["vco_p"] - data["vco_n"], 0.0, "rise")
    div = waveform.crossings(data["time"], data["div"], half, "rise")
    if vco.size < 50 or div.size < 3:
        raise BenchError(f"{name}: VCO or DIV edges are missing")

    # Edges are paired only inside the span of the edges they are paired with,
    # where both neighbours exist.
    holds = waveform.within(waveform.crossings(data["time"], data["strb"], half, "fall"), start, vco[-1])
    refp = waveform.within(waveform.crossings(data["time"], data["refp"], half, "rise"), max(start, div[0]), div[-1])
    inside = waveform.within(div, start, stop)
    if holds.size < 2 or refp.size < 2 or inside.size < 2:
        raise BenchError(f"{name}: strobe, REFP or DIV edges are missing")
    before = vco[np.searchsorted(vco, inside) - 1]
    halves = [measure.frequency_from_crossings(waveform.within(vco, one, two))
              for one, two in ((start, middle), (middle, stop))]
    frequency = measure.frequency_from_crossings(waveform.within(vco, start, stop))
    tdref = REF_DELAY + shift
    return {"frequency": frequency,
            "drift": (halves[1] - halves[0]) / F_TARGET,
            "ahead": middle * (F_TARGET - frequency) / F_TARGET,
            "sampler": circular_mean(measure.phase_offsets(vco, holds), T_VCO) + shift,
            "helper": float(np.mean(measure.phase_offsets(div, refp))) + shift,
            "divider": float(np.mean(inside - before)),
            "hold_delay": delay_after_reference(holds, tdref),
            "refp_delay": delay_after_reference(refp, tdref),
            "div_rise": rise_time(data["time"], data["div"], inside, runner.vdd),
            "tank": tank_level(data, start, stop, frequency),
            "data": data, "window": (start, stop)}


def delay_after_reference(edges, tdref):
    """Mean delay (s) of edges after the mid-point of the REF_IN rising edge before each."""
    reference = tdref + REF_EDGE / 2
    return float(np.mean((edges - reference) % T_REF))


def rise_time(time, value, edges, vdd):
    """Mean 20-80 % rise time (s) of the rising edges nearest each of edges."""
    low = waveform.crossings(time, value, 0.2 * vdd, "rise")
    high = waveform.crossings(time, value, 0.8 * vdd, "rise")
    if low.size < 2 or high.size < 2:
        raise BenchError("too few DIV edges for a rise time")
    return float(np.mean([high[np.argmin(np.abs(high - edge))] - low[np.argmin(np.abs(low - edge))] for edge in edges]))


def tank_level(data, start, stop, frequency):
    """Common mode and fundamental of each tank node, and the differential swing that gives the
    zero crossing's slope, over [start, stop].

    The sampler holds near the zero crossing, so a sine standing in for the tank takes its
    amplitude from the slope there, shared between the sides as their fundamentals are. The fit
    carries the second and third harmonics so that they do not leak into the fundamental.
    """
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    angle = 2 * np.pi * frequency * time[inside]
    columns = [np.ones_like(angle)]
    for order in (1, 2, 3):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    matrix = np.column_stack(columns)
    level = {}
    for side in ("vco_p", "vco_n"):
        fit, *_ = np.linalg.lstsq(matrix, data[side][inside], rcond=None)
        level[f"{side}_common"] = float(fit[0])
        level[f"{side}_fundamental"] = float(np.hypot(fit[1], fit[2]))
    level["swing"] = slope_swing(time, data["vco_p"] - data["vco_n"], inside, frequency)
    return level


def slope_swing(time, difference, inside, frequency):
    """Amplitude (V) of the sine whose slope at its rising zero crossings is that of difference,
    over the samples where inside holds."""
    rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0) & inside[1:])
    if rising.size < 10:
        raise BenchError("too few tank zero crossings for the swing")
    slope = float(np.mean((difference[rising + 1] - difference[rising]) / (time[rising + 1] - time[rising])))
    return slope / (2 * np.pi * frequency)


def circular_mean(values, period):
    """Mean of times that wrap with period, taken about the first of them."""
    reference = values[0]
    return float(reference + np.mean((values - reference + period / 2) % period - period / 2))


def wrap(time):
    return (time + T_VCO / 2) % T_VCO - T_VCO / 2


def preset(runner, band, vctrl, kvco):
    """VCTRL corrected by two free runs, and what places the sampler at a wanted error.

    The first run is long enough for the VCO's slow nodes to settle, and the second run and the
    transistor runs after it start from its settled state. The second run ends where those runs
    enable their pumps. The divider's edge follows a VCO zero crossing by its own delay, and the
    PFD compares it with REFP delayed by a replica of that path. Shifting the reference so that
    DIV - REFP equals that delay puts the helper at its own lock point, whatever state the divider
    started in. The sampler's error is then set from the lock point nearest to it. The sampler's
    load on the tank depends on where it samples, so the second run places it at that lock point.
    Returns VCTRL, the settled start, the second run, the gain of the last step, and shift(error),
    the reference delay that starts the sampler at that error with the helper at its lock point.
    """
    first, first_vctrl = nudged(runner, lambda volts: free_run(runner, "preset_first", band, volts, runner.kick(),
                                                               stop=SETTLE_STOP), vctrl)
    initial = settled_start(runner, band, first_vctrl, first)
    vctrl = float(np.clip(first_vctrl + (F_TARGET - first["frequency"]) / kvco, 0.3, 1.5))
    helper_shift = first["helper"] - first["divider"] - first["ahead"]
    locked = helper_shift + wrap(first["sampler"] - first["ahead"] - helper_shift)
    second, corrected = nudged(runner, lambda volts: free_run(runner, "preset", band, volts, initial, locked), vctrl)
    # The probe's gain comes from a VCO that has not settled, so the two
    # settled runs give the gain for the last step where they are far apart.
    if abs(corrected - first_vctrl) > 5e-3:
        secant = (second["frequency"] - first["frequency"]) / (corrected - first_vctrl)
        kvco = secant if 0.5 < secant / kvco < 1.5 else kvco
    vctrl = float(np.clip(corrected + (F_TARGET - second["frequency"]) / kvco, 0.3, 1.5))
    helper_shift = second["helper"] - second["divider"] - second["ahead"]

    def shift(wanted_error):
        return helper_shift + wrap(second["sampler"] - second["ahead"] - helper_shift - wanted_error)

    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_first_error_ppm = {(first['frequency'] / F_TARGET - 1) * 1e6:.1f}")
    print(f"preset_free_error_ppm = {(second['frequency'] / F_TARGET - 1) * 1e6:.1f}")
    print(f"preset_drift_ppm = {second['drift'] * 1e6:.1f}")
    print(f"preset_kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"preset_divider_delay_ps = {second['divider'] * 1e12:.2f}")
    print(f"preset_sampler_error_ps = {wrap(second['sampler'] - locked) * 1e12:.2f}")
    return {"vctrl": vctrl, "corrected": corrected, "initial": initial, "second": second, "kvco": kvco,
            "helper_shift": helper_shift, "shift": shift}


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def trajectory(data, first_edge, reached):
    """Reference edges from first_edge up to the last VCO crossing, and each edge's offset to its nearest crossing."""
    vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    last = min(reached, vco[-1] if vco.size else 0.0)
    count = int((last - first_edge) / T_REF) + 1 if last > first_edge else 0
    references = first_edge + T_REF * np.arange(count)
    if references.size < 2:
        raise BenchError("the closed-loop run holds fewer than two reference cycles")
    return vco, references, measure.phase_offsets(vco, references)


def least_cycles(cycles):
    return cycles + 5


def settled(offsets, cycles):
    """Whether every offset of the last cycles lies inside STOP_BAND of the final mean.

    A run that settles at once still goes on until it holds the cycles that its figures need.
    """
    if offsets.size < least_cycles(cycles):
        return False
    return measure.settled_from(offsets, STOP_BAND) <= offsets.size - (cycles + 1)


def divider_periods(runner, data, divider, start, stop):
    """Whole VCO periods by which DIV is off the helper's lock point, from the REFP and DIV edges in [start, stop]."""
    half = runner.vdd / 2
    div = waveform.crossings(data["time"], data["div"], half, "rise")
    if div.size < 3:
        raise BenchError("DIV edges are missing before the pumps are enabled")
    refp = waveform.within(waveform.crossings(data["time"], data["refp"], half, "rise"), max(start, div[0]),
                           min(stop, div[-1]))
    if refp.size < 2:
        raise BenchError("REFP edges are missing before the pumps are enabled")
    return int(np.rint((np.mean(measure.phase_offsets(div, refp)) - divider) / T_VCO))


def run_loop(runner, name, params, initial, first_edge, divider, cycles, longest, extra=None, settle=True,
             before=None):
    """The closed-loop transient, paused every CHECK_EVERY reference cycles to report and to test settling.

    The run first stops before the pumps are enabled, to check that the divider started in the
    state that the preset found, and hands what it has written to before, which may end the run by
    an exception. Each pause writes the tank voltage alone, and the last one every vector, with the
    node voltages of extra. Without settle the run goes on to longest.
    """
    extra = extra or {}
    vectors = VECTORS | extra
    session = Session(runner, name, params, initial, " ".join([SAVES, *extra.values()]))
    stride = CHECK_EVERY * T_REF
    write = f"wrdata {name}.txt " + " ".join(vectors.values())
    glance = f"wrdata {name}_check.txt {VECTORS['vdiff']}"
    try:
        session.command(f"stop when time > {first_edge - T_REF:.12g}", tran(longest))
        session.command(write)
        data = waveform.read_wrdata(runner.folder / f"{name}.txt", list(vectors))
        periods = divider_periods(runner, data, divider, params["tdref"] + 2 * T_REF, first_edge - T_REF)
        if periods:
            raise DividerStateError(periods)
        if before:
            before(data)
        if not settle:
            session.command("delete all", "resume")
        else:
            watch(session, name, first_edge, cycles, longest, stride, glance, runner.folder)
        session.command(write)
        data = waveform.read_wrdata(runner.folder / f"{name}.txt", list(vectors))
        log = session.command("rusage all")
    finally:
        session.close()
    return data, log


def watch(session, name, first_edge, cycles, longest, stride, glance, folder):
    """Resumes the run every stride until its last cycles have settled or it reaches longest."""
    session.command("delete all", f"stop when time > {first_edge + stride:.12g}", "resume")
    for _ in range(int(longest / stride) + 2):
        session.command(glance)
        data = waveform.read_wrdata(folder / f"{name}_check.txt", ["vdiff"])
        reached = float(data["time"][-1])
        if reached >= longest - MAX_STEP / 2:
            progress(f"{name}: not settled for {cycles} cycles by {longest * 1e9:.0f} ns")
            return
        if reached > first_edge + T_REF:
            _, _, offsets = trajectory(data, first_edge, reached)
            progress(f"{name}: simulated {reached * 1e9:.0f} ns of at most {longest * 1e9:.0f} ns, "
                     f"phase offset {offsets[-1] * 1e12:.1f} ps")
            if settled(offsets, cycles):
                progress(f"{name}: settled for {cycles} cycles at {reached * 1e9:.0f} ns")
                return
        else:
            progress(f"{name}: simulated {reached * 1e9:.0f} ns of at most {longest * 1e9:.0f} ns")
        session.command("delete all", f"stop when time > {min(reached + stride, longest):.12g}", "resume")
    raise BenchError(f"{name}: the transient stopped at {reached * 1e9:.1f} ns short of {longest * 1e9:.1f} ns")


def write_trajectory(path, references, offsets, vctrl):
    np.savetxt(path, np.column_stack([references, offsets, vctrl]), fmt="%.6e",
               header="reference edge (s), sampler offset to the VCO zero crossing (s), VCTRL (V)")


def edge_after(tdref, time):
    """Mid-point of the first REF_IN rising edge after time, for a reference delayed by tdref."""
    return tdref + REF_EDGE / 2 + T_REF * np.ceil((time - tdref - REF_EDGE / 2) / T_REF)


def spur_figures(data, vco, references, offsets, kvco, prefix=""):
    """The spur of the last SPUR_CYCLES, printed only where they were held within STOP_BAND of the lock point."""
    held = measure.excursion(np.unwrap(offsets, period=T_VCO), SPUR_CYCLES)
    print(f"{prefix}spur_excursion_ps = {held * 1e12:.3f}")
    if held > STOP_BAND:
        progress(f"no spur figure: the last {SPUR_CYCLES} cycles moved {held * 1e12:.2f} ps from their mean, "
                 f"more than {STOP_BAND * 1e12:.0f} ps")
        return
    start, stop = references[-(SPUR_CYCLES + 1)], references[-1]

    # One time step before the window is kept, so that the ripple is read
    # over whole reference periods ending at the last sample.
    inside = (data["time"] >= start - 2 * MAX_STEP) & (data["time"] <= stop)
    print(f"ref_spur_dbc = {measure.ref_spur_dbc_last_cycles(vco, references, SPUR_CYCLES):.2f}")
    print(f"spur_ripple_dbc = {measure.ref_spur_dbc_from_ripple(data['time'][inside], data['vctrl'][inside], kvco, F_REF):.2f}")


def helper_pulses(runner, data, start, stop):
    """UPD and DND pulses that rise in [start, stop], and the charge that HELPER_AMPS gives over their widths."""
    half = runner.vdd / 2
    pulses, charge = 0, 0.0
    for name in ("upd", "dnd"):
        rises = waveform.within(waveform.crossings(data["time"], data[name], half, "rise"), start, stop)
        falls = waveform.crossings(data["time"], data[name], half, "fall")
        pulses += rises.size
        for rise in rises:
            after = falls[falls > rise]
            charge += HELPER_AMPS * ((after[0] if after.size else stop) - rise)
    return pulses, charge


def steps_of(log, name):
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    if not steps:
        raise BenchError(f"{name}: ngspice reported no accepted time points")
    return int(steps[1])


def lock_figures(runner, data, first_edge, vctrl):
    """The lock figures of a run that has settled for its last LOCK_CYCLES. Returns its trajectory and the
    sampler's offset from the hold instant in lock."""
    vco, references, offsets = trajectory(data, first_edge, float(data["time"][-1]))
    if references.size < least_cycles(LOCK_CYCLES):
        raise BenchError(f"{references.size} reference cycles, need {least_cycles(LOCK_CYCLES)}")
    vctrl_edges = np.interp(references, data["time"], data["vctrl"])
    final = float(np.mean(offsets[-10:]))

    start, stop = references[-(LOCK_CYCLES + 1)], references[-1]
    print(f"start_vctrl_v = {vctrl:.4f}")
    print(f"start_phase_ps = {(offsets[0] - final) * 1e12:.2f}")
    print(f"phase_final_ps = {final * 1e12:.2f}")
    first = measure.settled_from(offsets, SETTLE_BAND)
    settle_ns = None
    if first >= offsets.size - 10:
        progress(f"the phase never stays within {SETTLE_BAND * 1e12:.0f} ps of its final value")
    else:
        settle_ns = (references[first] - first_edge) * 1e9
        print(f"settle_ns = {settle_ns:.1f}")
    print(f"vctrl_final_v = {np.mean(vctrl_edges[-LOCK_CYCLES:]):.4f}")
    holds = waveform.within(waveform.crossings(data["time"], data["strb"], runner.vdd / 2, "fall"), start, vco[-1])
    sampler = circular_mean(measure.phase_offsets(vco, holds), T_VCO)
    print(f"sampler_final_ps = {sampler * 1e12:.2f}")
    error = measure.freq_error_ppm(vco, references, ratio=RATIO, cycles=LOCK_CYCLES)
    drift = measure.phase_drift_ps(vco, references, cycles=LOCK_CYCLES, group=10)
    print(f"freq_error_signed_ppm = {error:.3f}")
    print(f"freq_error_ppm = {abs(error):.3f}")
    print(f"phase_drift_signed_ps = {drift:.3f}")
    print(f"phase_drift_ps = {abs(drift):.3f}")
    pulses, charge = helper_pulses(runner, data, start, stop)
    print(f"helper_pulses_lock = {pulses}")
    print(f"helper_charge_fc = {charge * 1e15:.3f}")
    return {"vco": vco, "references": references, "offsets": offsets, "vctrl": vctrl_edges, "sampler": sampler,
            "window": (start, stop), "settle_ns": settle_ns}


def closed_loop(runner, band, vctrl, kvco):
    """The closed loop from the preset, and its figures. Returns what a comparison with the model needs."""
    progress(f"presets at {runner.corner}: settling run and two free runs")
    presets = preset(runner, band, vctrl, kvco)
    vctrl, initial, kvco = presets["vctrl"], presets["initial"], presets["kvco"]
    divider = presets["second"]["divider"]
    shift = presets["shift"](START_ERROR)
    print(f"preset_helper_error_ps = {(presets['helper_shift'] - shift) * 1e12:.2f}")
    # Both enables rise half a reference period before the first edge
    # after ENABLE_AT, between two pump pulses, as the free runs end. Where
    # the divider starts in another state than in the preset, the reference
    # moves by whole VCO periods, which leaves the sampler's error as it was.
    progress(f"closed loop at {runner.corner}")
    for attempt in range(DIVIDER_TRIES):
        tdref = REF_DELAY + shift
        first_edge = edge_after(tdref, ENABLE_AT)
        params = band_bits(band) | {"sspd_en": 1, "fll_en": 1, "tdref": tdref,
                                    "tsspd": first_edge - T_REF / 2, "tfll": first_edge - T_REF / 2}
        try:
            (data, log), vctrl = nudged(runner, lambda volts: run_loop(runner, "loop", params | {"vctrl_force": volts},
                                                                       initial, first_edge, divider, LOCK_CYCLES,
                                                                       LONGEST), vctrl)
            break
        except DividerStateError as error:
            progress(f"loop: {error}; the reference moves by as many")
            shift += error.periods * T_VCO
    else:
        raise BenchError(f"loop: the divider did not start in the preset's state in {DIVIDER_TRIES} runs")
    print(f"deck_mosfets = {mosfet_count(runner)}")
    print(f"deck_steps = {steps_of(log, 'loop')}")
    print(f"deck_ns = {data['time'][-1] * 1e9:.1f}")

    # Free VCO before the enables
    # The model starts from this frequency error, as the transistor loop does.
    vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    free = waveform.within(vco, first_edge - FREE_SPAN - T_REF / 2, first_edge - T_REF / 2)
    if free.size < 2:
        raise BenchError("loop: no VCO periods before the pumps are enabled")
    free_error_hz = (free.size - 1) / (free[-1] - free[0]) - F_TARGET
    print(f"start_free_error_ppm = {free_error_hz / F_TARGET * 1e6:.1f}")
    print(f"start_band = {band}")
    lock = lock_figures(runner, data, first_edge, vctrl)
    path = runner.folder / "trajectory.txt"
    write_trajectory(path, lock["references"], lock["offsets"], lock["vctrl"])
    print(f"power_mw = {measure.mean_power_mw(data['time'], data['supply'], runner.vdd, *lock['window']):.3f}")
    spur_figures(data, lock["vco"], lock["references"], lock["offsets"], kvco)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "trajectory": path, "free_error_hz": free_error_hz}


def closed_comparison(result):
    """The model on the closed loop's own phase step. A failed comparison leaves model_error_pct
    unprinted, so its row fails while the transistor figures above still stand."""
    try:
        figures = model_error(result["trajectory"], result["band"], start_offset_hz=result["free_error_hz"])
    except (LoopModelError, ValueError, RuntimeError, OSError) as error:
        progress(f"model comparison failed: {error}")
        return
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Settling run: behavioural oscillator and dividers
# ----------------------------------------------------------------------------

def behavioural_settings(presets, probed):
    """The behavioural VCO and divider fitted at this corner: the band probe's curve moved onto the
    second free run's settled frequency, the tank's level, and the divider's output edge."""
    volts, hertz = probed
    second, anchor = presets["second"], presets["corrected"]
    fc, fb, _ = np.polyfit(np.asarray(volts) - anchor, hertz, 2)
    tank = second["tank"]
    share = tank["vco_p_fundamental"] / (tank["vco_p_fundamental"] + tank["vco_n_fundamental"])
    return {"vco_f0": F_TARGET, "vco_v0": anchor, "vco_fa": second["frequency"], "vco_fb": fb, "vco_fc": fc,
            "vco_amp_p": tank["swing"] * share, "vco_amp_n": tank["swing"] * (1 - share),
            "vco_cm_p": tank["vco_p_common"], "vco_cm_n": tank["vco_n_common"], "vco_rsource": SOURCE_OHMS,
            "div_gain": 2 * np.arctanh(0.6) / (2 * np.pi * F_REF * second["div_rise"]), "div_cycles": 0.0}


def behavioural_frequency(settings, vctrl):
    offset = float(np.clip(vctrl, 0.2, 1.6)) - settings["vco_v0"]
    return settings["vco_fa"] + settings["vco_fb"] * offset + settings["vco_fc"] * offset ** 2


def behavioural_start(settings, vctrl, hold, refp, divider, error):
    """The excess phase node's start (ps of lead) that puts a zero crossing error after the hold
    instant at hold, and the divider phase that starts DIV from the crossing nearest REFP, where the
    helper is at its own lock point.

    The lead grows at a fixed rate until the pumps are enabled, since VCTRL stays at its preset.
    """
    rate = behavioural_frequency(settings, vctrl) / F_TARGET - 1
    crossing = hold + error
    lead = round(F_TARGET * crossing) / F_TARGET - crossing - rate * crossing
    cycles = F_TARGET * (refp + lead + rate * refp)
    return lead * 1e12, float((round(cycles) + divider * F_TARGET) % RATIO)


def behavioural_check(settings, vctrl, stop):
    """Largest spread (s) of the behavioural VCO's zero crossings about those of a fixed frequency,
    over stop at a VCTRL where it runs off vco_f0."""
    runner = Runner(top=CHECK_TOP, circuit=(BEHAVIOURAL,), settings=settings, tank=("vco_p", "vco_n"), inner="xvco.")
    runner.deck("behavioural_check", {"vctrl_force": vctrl}, {"xvco.excess": 0.0},
                ".save v(vco_p) v(vco_n)", [tran(stop), "wrdata behavioural_check.txt v(vco_p)-v(vco_n)"])
    data = waveform.read_wrdata(runner.folder / "behavioural_check.txt", ["vdiff"])
    crossings = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    hertz = behavioural_frequency(settings, vctrl)
    residual = crossings - np.rint(crossings * hertz) / hertz
    if crossings.size < 100:
        raise BenchError("the behavioural VCO does not oscillate in its check")
    return float(np.ptp(residual)), hertz


def helper_at_lock(runner, data, start, stop):
    """Means over the holds in [start, stop] of the helper's error, DIV's rising edge less the
    rising edge of pfd_dz's REFD that follows the hold, and of the hold's lag, the VCO's rising
    crossing nearest the hold less the hold (s). The error less the lag is the helper's error where
    the hold meets the crossing, which the dz bench prints as lock_error_ps."""
    half = runner.vdd / 2
    time = data["time"]
    vco = waveform.crossings(time, data["vdiff"], 0.0, "rise")
    holds = waveform.within(waveform.crossings(time, data["strb"], half, "fall"), start, stop)
    refd = waveform.crossings(time, data["refd"], half, "rise")
    div = waveform.crossings(time, data["div"], half, "rise")
    errors, lags = [], []
    for hold in holds:
        after = refd[(refd > hold) & (refd < hold + T_REF / 2)]
        if not after.size or not div.size or vco.size < 2:
            raise BenchError(f"no REFD, DIV or VCO edge about the hold at {hold * 1e9:.2f} ns")
        errors.append(div[np.argmin(np.abs(div - after[0]))] - after[0])
        lags.append(vco[np.argmin(np.abs(vco - hold))] - hold)
    if len(errors) < 5:
        raise BenchError(f"{len(errors)} holds between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.mean(errors)), circular_mean(np.array(lags), T_VCO)


def held_cycles(runner, data, start, stop):
    """Lag (VCO cycles) of each hold in [start, stop] with its held differential voltage and common
    mode (V), both time means over the pump pulse that follows the hold."""
    half = runner.vdd / 2
    time = data["time"]
    vco = waveform.crossings(time, data["vdiff"], 0.0, "rise")
    holds = waveform.within(waveform.crossings(time, data["strb"], half, "fall"), start, stop)
    rises = waveform.crossings(time, data["pump"], half, "rise")
    falls = waveform.crossings(time, data["pump"], half, "fall")
    rows = []
    for hold in holds:
        pulse = rises[rises > hold]
        if not pulse.size:
            break
        end = falls[falls > pulse[0]]
        if not end.size:
            break
        nearest = vco[np.argmin(np.abs(vco - hold))]
        held = measure.window_mean(time, data["vs_p"] - data["vs_n"], pulse[0], end[0])
        common = measure.window_mean(time, (data["vs_p"] + data["vs_n"]) / 2, pulse[0], end[0])
        rows.append(((nearest - hold) * F_TARGET, held, common))
    if len(rows) < 5:
        raise BenchError(f"{len(rows)} holds with their pump pulses between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return np.array(rows)


def held_slope(rows, lock_lag):
    """Small-signal held voltage (V) per radian of lag about the lock point, from the holds within
    SLOPE_SPAN of it. The held voltage is steeper there than a sine through every lag gives."""
    lag = (rows[:, 0] - lock_lag + 0.5) % 1.0 - 0.5
    near = np.abs(lag) < SLOPE_SPAN * F_TARGET
    if np.count_nonzero(near) < 5 or np.ptp(lag[near]) < SLOPE_SPAN * F_TARGET / 2:
        raise BenchError("the settling run's holds cover too little lag for the sampler's slope")
    slope, _ = np.polyfit(2 * np.pi * lag[near], rows[near, 1], 1)
    return float(abs(slope))


def settling_run(runner, band, presets, settings):
    """The loop with behavioural oscillator and dividers from the preset codes and START_ERROR until its
    last LOCK_CYCLES have settled, and its figures. Returns the sampler's lock point and gain."""
    second, vctrl = presets["second"], presets["vctrl"]
    settle = Runner(top=SETTLE_TOP, circuit=(BEHAVIOURAL,), settings=settings)
    first_edge = edge_after(REF_DELAY, SETTLE_ENABLE_AT)
    lead, div_cycles = behavioural_start(settings, vctrl, first_edge + second["hold_delay"],
                                         first_edge + second["refp_delay"], second["divider"], START_ERROR)
    params = band_bits(band) | {"sspd_en": 1, "fll_en": 1, "tdref": REF_DELAY, "tsspd": first_edge - T_REF / 2,
                                "tfll": first_edge - T_REF / 2, "div_cycles": div_cycles}
    for attempt in range(DIVIDER_TRIES):
        try:
            (data, log), vctrl = nudged(settle, lambda volts: run_loop(
                settle, "settle", params | {"vctrl_force": volts}, {"xpll.xvco.excess": lead}, first_edge,
                second["divider"], LOCK_CYCLES, SETTLE_LONGEST, extra=SAMPLER_VECTORS), vctrl)
            break
        except DividerStateError as error:
            progress(f"settle: {error}; the behavioural divider moves by as many")
            params["div_cycles"] = (params["div_cycles"] - error.periods) % RATIO
    else:
        raise BenchError(f"settle: the divider did not start at the helper's lock point in {DIVIDER_TRIES} runs")
    print(f"settle_mosfets = {mosfet_count(settle, 'pll_settling')}")
    print(f"settle_steps = {steps_of(log, 'settle')}")
    print(f"settle_run_ns = {data['time'][-1] * 1e9:.1f}")
    lock = lock_figures(settle, data, first_edge, vctrl)
    rows = held_cycles(settle, data, first_edge, lock["window"][1])
    slope = held_slope(rows, lock["sampler"] * F_TARGET)
    start, stop = lock["window"]
    inside = (data["time"] >= start) & (data["time"] <= stop)
    print(f"settle_swing_v = {slope_swing(data['time'], data['vdiff'], inside, F_TARGET):.4f}")
    print(f"settle_held_slope_v_per_rad = {slope:.4f}")
    return {"sampler": lock["sampler"], "slope": slope, "enabled_ns": (data["time"][-1] - first_edge) * 1e9}


# ----------------------------------------------------------------------------
# Transistor cycles: held at the lock point, then a reference phase step
# ----------------------------------------------------------------------------

def vco_periods(vco, references):
    """VCO rising crossings in each reference period."""
    return np.diff(np.searchsorted(vco, references))


def transistor_cycles(runner, band, presets, lock_error):
    """HELD_CYCLES reference cycles of the whole transistor loop from the presets with the sampler at its
    lock point, then STEP_CYCLES after the reference steps by STEP_BY, and their figures.

    Both enables rise half a reference period before the first edge after ENABLE_AT, as in the
    closed loop. Returns the step's deviations from the lock point, for the model.
    """
    initial, vctrl, kvco = presets["initial"], presets["vctrl"], presets["kvco"]
    divider = presets["second"]["divider"]
    shift = presets["shift"](lock_error)
    print(f"cycles_helper_error_ps = {(presets['helper_shift'] - shift) * 1e12:.2f}")
    earlier = (presets["corrected"], presets["second"]["frequency"])
    corrections, free_error = 0, []
    for attempt in range(DIVIDER_TRIES + FREE_TRIES):
        tdref = REF_DELAY + shift
        first_edge = edge_after(tdref, ENABLE_AT)
        step_edge = first_edge + (HELD_CYCLES + 1) * T_REF
        stop = step_edge + STEP_CYCLES * T_REF + STEP_BY + T_REF / 4
        params = band_bits(band) | {"sspd_en": 1, "fll_en": 1, "tdref": tdref, "tsspd": first_edge - T_REF / 2,
                                    "tfll": first_edge - T_REF / 2, "tstep": step_edge - REF_EDGE / 2,
                                    "tstep_by": STEP_BY}

        def before(data):
            figures = free_figures(runner, "cycles", data, shift, first_edge - T_REF)
            free_error.append(figures["frequency"] / F_TARGET - 1)
            if corrections < FREE_TRIES and abs(free_error[-1]) > FREE_LIMIT:
                raise FreeRunError(figures)
        try:
            (data, log), vctrl = nudged(runner, lambda volts: run_loop(
                runner, "cycles", params | {"vctrl_force": volts}, initial, first_edge, divider, 0, stop,
                extra=SAMPLER_VECTORS | TANK_VECTORS | HELPER_VECTORS, settle=False, before=before), vctrl)
            break
        except DividerStateError as error:
            progress(f"cycles: {error}; the reference moves by as many")
            shift += error.periods * T_VCO
        except FreeRunError as error:
            # The cycles' own span before the enables is a third free run at the
            # final VCTRL and sampling phase: VCTRL and the reference are corrected
            # from it as the preset corrects them from its second run.
            free = error.figures
            corrections += 1
            secant = (free["frequency"] - earlier[1]) / (vctrl - earlier[0]) if abs(vctrl - earlier[0]) > 0.5e-3 else kvco
            gain = secant if 0.5 < secant / kvco < 1.5 else kvco
            earlier = (vctrl, free["frequency"])
            vctrl = float(np.clip(vctrl + (F_TARGET - free["frequency"]) / gain, 0.3, 1.5))
            helper_shift = free["helper"] - free["divider"] - free["ahead"]
            shift = helper_shift + wrap(free["sampler"] - free["ahead"] - helper_shift - lock_error)
            progress(f"cycles: {error}; VCTRL moves to {vctrl:.4f} V at {gain / 1e6:.1f} MHz/V")
    else:
        raise BenchError(f"cycles: the divider did not start in the preset's state in {DIVIDER_TRIES} runs")
    print(f"cycles_corrections = {corrections}")
    print(f"cycles_free_error_ppm = {free_error[-1] * 1e6:.1f}")
    print(f"cycles_steps = {steps_of(log, 'cycles')}")
    print(f"cycles_run_ns = {data['time'][-1] * 1e9:.1f}")

    # Reference edges, the step's on shifted
    count = HELD_CYCLES + 1 + STEP_CYCLES + 1
    references = first_edge + T_REF * np.arange(count)
    references[HELD_CYCLES + 1:] += STEP_BY
    vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    offsets = measure.phase_offsets(vco, references)
    periods = vco_periods(vco, references)
    print(f"cycles_vco_periods_min = {periods.min()}")
    print(f"cycles_vco_periods_max = {periods.max()}")
    print(f"start_vctrl_v = {vctrl:.4f}")

    # Held cycles: spur, the helper at the lock point, and power over both parts
    failures = []
    held = slice(0, HELD_CYCLES + 1)
    lock = circular_mean(offsets[held], T_VCO)
    spur_figures(data, vco, references[held], offsets[held], presets["kvco"], prefix="cycles_")
    # The supply steps up by about 1.5 mW once duty_det's average has settled,
    # 90 to 110 ns from the start at tt, so the power is read over the step's
    # cycles, the later ones; the step moves it by a few microwatts.
    power = [measure.mean_power_mw(data["time"], data["supply"], runner.vdd, references[first], references[last])
             for first, last in ((0, HELD_CYCLES), (HELD_CYCLES + 1, count - 1))]
    print(f"cycles_held_power_mw = {power[0]:.3f}")
    print(f"power_mw = {power[1]:.3f}")
    rows = held_cycles(runner, data, references[0], references[HELD_CYCLES])
    common = float(np.median(rows[:, 2]))
    print(f"cycles_held_common_v = {common:.4f}")
    error, hold_lag = helper_at_lock(runner, data, references[0], references[HELD_CYCLES])
    print(f"cycles_helper_error_held_ps = {error * 1e12:.2f}")
    print(f"cycles_hold_lag_ps = {hold_lag * 1e12:.2f}")
    print(f"cycles_lock_error_ps = {wrap(error - hold_lag) * 1e12:.2f}")
    pulses, _ = helper_pulses(runner, data, references[0], references[-1])
    print(f"cycles_helper_pulses = {pulses}")
    if pulses:
        failures.append(f"the helper pulsed {pulses} times, and the model's comparison leaves it out")

    # Step: deviations from the held lock point
    step = slice(HELD_CYCLES + 1, count)
    deviations = wrap(offsets[step] - lock)
    vctrl_edges = np.interp(references[step], data["time"], data["vctrl"])
    before = measure.window_mean(data["time"], data["vctrl"], references[HELD_CYCLES - 1], references[HELD_CYCLES + 1])
    after = measure.window_mean(data["time"], data["vctrl"], references[HELD_CYCLES + 2], references[HELD_CYCLES + 4])
    correction = (1 - deviations[STEP_CYCLES] / deviations[0]) * 100
    print(f"step_start_ps = {deviations[0] * 1e12:.2f}")
    print(f"step_final_ps = {deviations[STEP_CYCLES] * 1e12:.2f}")
    print(f"step_correction_pct = {correction:.1f}")
    print(f"step_vctrl_mv = {(after - before) * 1e3:.3f}")
    path = runner.folder / "step_trajectory.txt"
    write_trajectory(path, references[step], deviations, vctrl_edges)

    if periods.min() != RATIO or periods.max() != RATIO:
        failures.append(f"{periods.min()} to {periods.max()} VCO periods a reference period, not {RATIO}")
    if np.sign(after - before) != np.sign(deviations[0]) or not 0 < correction < 200:
        failures.append(f"the step of {deviations[0] * 1e12:.1f} ps moved VCTRL by {(after - before) * 1e3:.2f} mV "
                        f"and fell by {correction:.0f} % over {STEP_CYCLES} cycles")
    vlock = measure.window_mean(data["time"], data["vctrl"], references[0], references[HELD_CYCLES])
    return {"vctrl": vlock, "common": common, "failures": failures, "run_ns": data["time"][-1], "trajectory": path}


def two_runs(runner, band, vctrl, kvco, probed, cpu):
    """The specification's two runs in place of the closed transistor loop, with the model on the
    transistor cycles' phase step."""
    pool = multiprocessing.get_context("fork").Pool(1)
    try:
        runs_and_comparison(runner, band, vctrl, kvco, probed, cpu, pool)
    finally:
        pool.terminate()


def runs_and_comparison(runner, band, vctrl, kvco, probed, cpu, pool):
    """The two runs, and the model on the second's step with the gain set measured in pool."""
    # The model's gain set needs only the band, so its fixtures run beside the settling run in a
    # process of their own, which takes them off the bench's critical path.
    progress(f"model bench's gain set at {runner.corner} on band {band}, beside the runs below")
    gains = pool.apply_async(lock_set, (band,))

    progress(f"presets at {runner.corner}: settling run and two free runs")
    presets = preset(runner, band, vctrl, kvco)
    cpu["presets"] = child_cpu()
    settings = behavioural_settings(presets, probed)
    for name in ("vco_fa", "vco_fb", "vco_fc"):
        print(f"behavioural_{name[4:]} = {settings[name]:.6g}")
    print(f"behavioural_swing_v = {settings['vco_amp_p'] + settings['vco_amp_n']:.4f}")
    print(f"behavioural_common_p_v = {settings['vco_cm_p']:.4f}")
    print(f"behavioural_common_n_v = {settings['vco_cm_n']:.4f}")
    print(f"behavioural_div_rise_ps = {presets['second']['div_rise'] * 1e12:.2f}")
    print(f"preset_hold_delay_ps = {presets['second']['hold_delay'] * 1e12:.2f}")
    print(f"preset_refp_delay_ps = {presets['second']['refp_delay'] * 1e12:.2f}")

    # The check holds VCTRL CHECK_OFFSET above the preset, where the VCO runs some 300 ppm off vco_f0.
    spread, hertz = behavioural_check(settings, presets["vctrl"] + CHECK_OFFSET, SETTLE_LONGEST)
    print(f"behavioural_check_ppm = {(hertz / F_TARGET - 1) * 1e6:.1f}")
    print(f"behavioural_drift_ps = {spread * 1e12:.4f}")
    if spread > DRIFT_LIMIT:
        raise BenchError(f"the behavioural VCO drifts {spread * 1e12:.3f} ps over {SETTLE_LONGEST * 1e9:.0f} ns at a "
                         f"fixed VCTRL, more than {DRIFT_LIMIT * 1e12:.1f} ps")

    progress(f"settling run at {runner.corner}: behavioural oscillator and dividers, transistor pulser, sampler, "
             "pumps, PFD, filter and bias; freq_error_ppm, phase_drift_ps and helper_pulses_lock")
    settling = settling_run(runner, band, presets, settings)
    cpu["settling"] = child_cpu()

    progress(f"transistor cycles at {runner.corner}: {HELD_CYCLES} at the settling run's lock point, then "
             f"{STEP_CYCLES} after a {STEP_BY * 1e12:.0f} ps reference step; ref_spur_dbc, power_mw and the step")
    cycles = transistor_cycles(runner, band, presets, settling["sampler"])
    cpu["cycles"] = child_cpu()

    progress(f"model comparison at {runner.corner} on the transistor cycles' step")
    try:
        figures = lock_model_error(cycles["trajectory"], band, gains.get())
        pool.close()
        pool.join()
    except Exception as error:  # noqa: BLE001
        # A failed comparison leaves model_error_pct unprinted, so its row fails while the
        # transistor figures above still stand.
        progress(f"model comparison failed: {type(error).__name__}: {error}")
        figures = {}
    if cycles["failures"]:
        figures.pop("model_error_pct", None)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu["model"] = child_cpu()

    # CPU of each part, and what the closed loop would have cost here
    # The closed loop would run the whole deck for as long as the settling run
    # ran enabled, after the presets, at the transistor cycles' cost a nanosecond.
    marks = ["start", "probe", "presets", "settling", "cycles", "model"]
    for earlier, later in zip(marks, marks[1:]):
        print(f"cpu_{later}_min = {(cpu[later] - cpu[earlier]) / 60:.2f}")
    print(f"cpu_total_min = {(cpu['model'] - cpu['start']) / 60:.2f}")
    per_ns = (cpu["cycles"] - cpu["settling"]) / (cycles["run_ns"] * 1e9)
    closed_ns = ENABLE_AT * 1e9 + settling["enabled_ns"]
    print(f"closed_loop_estimate_min = {(cpu['presets'] - cpu['start'] + per_ns * closed_ns) / 60:.1f}")
    if cycles["failures"]:
        raise BenchError("transistor cycles: " + "; ".join(cycles["failures"]))


def main(argv):
    if len(argv) != 1:
        raise BenchError("usage: loop_bench.py, run through signoff")
    sys.stdout.reconfigure(line_buffering=True)
    runner = Runner()
    closed = os.environ.get(CLOSED_LOOP, "") == "1"
    print(f"closed_loop = {int(closed)}")
    cpu = {"start": child_cpu()}
    progress(f"band probe at {runner.corner}")
    band, vctrl, kvco, probed = choose_band(runner)
    cpu["probe"] = child_cpu()
    if closed:
        result = closed_loop(runner, band, vctrl, kvco)
        progress(f"model comparison at {runner.corner}")
        closed_comparison(result)
        return
    two_runs(runner, band, vctrl, kvco, probed, cpu)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, waveform.WaveformError, ValueError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)
