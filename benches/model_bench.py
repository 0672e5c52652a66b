#!/usr/bin/env python3
# ============================================================================
# model_bench.py  block gains at the corner, then the loop model
# ============================================================================

import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import deadzone, measure, waveform  # noqa: E402
from model import linear, sequences  # noqa: E402
from model.params import BandTable, LoopParams, ParameterError, rtl_constants  # noqa: E402
from model.sequencer import lock_run  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and runs
# ----------------------------------------------------------------------------

F_REF       = 200e6
RATIO       = 16
T_REF       = 1 / F_REF
T_VCO       = T_REF / RATIO
VMID        = 0.9
WINDOW      = (0.4, 1.4)
MAX_STEP    = 6e-12
REF_DELAY   = 8e-9

SWEEP_BAND  = 7
# The band table's VCTRL levels are held 9 ns each and read over their last 4.5 ns, and VMID over the
# 6 ns before the first step. After a step the two-segment varactor moves the frequency within 2 ns
# and then creeps for about 10 ns more (the note on the varactor at the rails): read 1 ns after steps
# 3.5 ns apart, the lock band's slope came out 65.5 MHz/V at fast against about 97 from vco_bands.
STEP_AT     = 24e-9
DWELL       = 9e-9
READ_FROM   = 4.5e-9
VMID_SPAN   = 6e-9
LEVELS      = (0.4, 0.65, 1.15, 1.4)
FIRST_STOP  = STEP_AT + len(LEVELS) * DWELL
SLIDE       = 50e-12
SWEEP_START = -250e-12
SWEEP_REFS  = 21
TIMING_STOP = 20e-9
TABLE_BANDS = (0, 3, 11, 15)
BAND_STOP   = 9e-9
SETTLED     = 5e-9

# The table carries the varactor's curve over from the sweep band and reads every level within
# 20 ns of the start, before the VCO's AC-coupled nodes settle, and its slope at the lock point read
# 5 to 16 % under a settled run of the lock band. That band is run again alone, LOCK_SPAN under the
# table's lock point and then LOCK_SPAN over it, each level read over its last LOCK_READ. After a
# step the varactor's channels settle with a time constant of about 10 ns from about 0.82 of the
# settled slope, so LOCK_DWELL is six of them.
LOCK_SPAN   = 50e-3
LOCK_SETTLE = 100e-9
LOCK_DWELL  = 60e-9
LOCK_READ   = 25e-9
LOCK_EARLY  = (1e-9, 4e-9)

# Helper fixture: pairs of REFP and DIV source edges, each (time of the earlier edge, DIV less
# REFP). The first pair, at the PFD's own lock point, clears its power-up state. The others give a
# short and a long UPD pulse, then a short and a long DND pulse, each read over its own window.
HELPER_PAIRS   = ((1e-9, 0.0), (5e-9, 0.7e-9), (9e-9, 1.7e-9), (13e-9, -0.7e-9), (17e-9, -1.7e-9))
HELPER_PULSES  = {"up": ((4.5e-9, 8.5e-9), (8.5e-9, 12.5e-9)), "down": ((12.5e-9, 16.5e-9), (16.5e-9, 20.5e-9))}
HELPER_HIGH    = 1.2e-9
HELPER_EDGE    = 40e-12
SHORT_WIDTHS   = (0.3e-9, 1.0e-9)
HELPER_LEVELS  = ("lo", "mid", "hi")
FILTER_START   = 1e-9
FILTER_AMPS    = 50e-6
HELPER_STOP    = 24e-9

# Held levels in the order run, the outer pair last and moved out to the held amplitude
# (pump_levels). Run first, a level of -1.8 V at fast left the -0.06 V level's charge 2.6 fC high
# 20 ns later.
PUMP_HELD     = (-0.4, -0.15, -0.06, -0.02, 0.02, 0.06, 0.15, 0.4, -1.0, 1.0)
PUMP_REF      = 3e-9
PUMP_STOP     = PUMP_REF + (2 * len(PUMP_HELD) + 1) * T_REF
PUMP_SETTLE   = 2e-9
PUMP_READ     = (0.2e-9, 2.9e-9)
PUMP_VCTRL    = {"lo": WINDOW[0], "mid": VMID, "hi": WINDOW[1]}

# Pull runs: the whole deck in the lock band with VCTRL forced at the lock point and the gm pump off.
# Each run keeps the VCO alone until PULL_PAUSE, with the reference idle, and then starts the
# reference so that the middle hold of its read lags the VCO by the detector's zero plus its side's
# share of PULL_SPAN. The runs are alike up to the pause, so the VCO's own settling from its cold
# start drops out of their difference. The first PULL_LEAD_IN holds come early, because the first
# edge rises from the idle level, and are not read.
PULL_PAUSE    = 25e-9
PULL_FIT      = 6e-9
PULL_LEAD     = 1e-9
PULL_SPAN     = 45e-12
PULL_LEAD_IN  = 1
PULL_READ     = 3
PULL_SIDES    = (-0.5, 0.5)
PULL_IDLE     = 1.0
PULL_PERIODS  = PULL_LEAD_IN + PULL_READ
PULL_LONGEST  = PULL_PAUSE + PULL_LEAD + T_VCO + (PULL_PERIODS + 1) * T_REF + 2e-9

# The lock run's step is fitted from LOCK_READ before it to its end, with the lagging part's time
# constant searched over LAG_TAUS.
LAG_TAUS      = np.geomspace(1e-9, 60e-9, 120)
LAG_LIMITS    = (-0.1, 0.9)

# Pump memory is read from the steps between PUMP_HELD levels within MEMORY_REACH of zero
MEMORY_REACH  = 0.45

ERROR_STEP_HZ   = 5e6
ERROR_LEAST_HZ  = 20e6
COUNT_DIVIDE    = 4
LOGIC_DIVIDE    = 2
VCO_PHASES      = 8
REF_PHASES      = 16
LOCK_CYCLES     = 1500

NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such vector|Too (few|many) parameters|measure.*fail|fail.*measure",
                           re.IGNORECASE)
ECHO = re.compile(r"(?m)^model_bench (\w+) = (\S+)$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def tran(stop):
    return f"tran {MAX_STEP:.3g} {stop} 0 {MAX_STEP:.3g}"


def alter(values):
    return [f"alterparam {name} = {value:.12g}" for name, value in values.items()]


SWEEP_VECTORS = ["vdiff", "strb", "pump", "vs_p", "vs_n", "upd", "dnd", "vctrl", "vzero", "iforce", "vdd"]
SWEEP_PROBES = ("v(xpll.vco_p)-v(xpll.vco_n) v(xpll.strb) v(xpll.pump) v(xpll.vs_p) v(xpll.vs_n) "
                "v(xpll.upd) v(xpll.dnd) v(vctrl) v(xpll.xloop_filter.zero) i(vforce) v(vdd)")
VCO_VECTORS = ["vdiff", "vctrl", "icore"]
VCO_PROBES = "v(vco_p)-v(vco_n) v(vctrl) i(vddc)"
HELPER_VECTORS = ["fv"] + [f"{name}_{level}" for level in HELPER_LEVELS for name in ("ihelp", "upd", "dnd")]
HELPER_PROBES = "v(fv) " + " ".join(f"i(vhv_{level}) v(hup_{level}) v(hdn_{level})" for level in HELPER_LEVELS)
PUMP_VECTORS = ["pump", "vs_p", "vs_n", "iout"]
PUMP_PROBES = "v(pump) v(vs_p) v(vs_n) i(vout)"
PULL_VECTORS = ["vdiff", "strb"]
PULL_PROBES = "v(xpll.vco_p)-v(xpll.vco_n) v(xpll.strb)"


def sweep_lines(vdd):
    half = vdd / 2

    # The first transient after the operating point starts the divider in another state than every
    # transient after a reset, so the timing run also follows a reset.
    lines = ["reset", tran(TIMING_STOP)]

    # Divider phase and VCO frequency at VMID
    lines += [
        "meas tran t_a when v(xpll.vco_p)=v(xpll.vco_n) rise=1 td=12n",
        "meas tran t_b when v(xpll.vco_p)=v(xpll.vco_n) rise=17 td=12n",
        f"meas tran t_div when v(xpll.div)={half:.6g} rise=1 td=10n",
        f"meas tran t_refp when v(xpll.refp)={half:.6g} rise=1 td=10n",
        "let f_vco = 16 / (t_b - t_a)",
        "let t_sixteen = 16 / f_vco",
        f"let ref_lag = t_refp - {REF_DELAY:.6g}",
        "let ref_lag = ref_lag - 5n * floor(ref_lag / 5n)",
        f"let base = t_div - ({SWEEP_START:.6g}) - ref_lag",
        f"let count = floor(({REF_DELAY:.6g} - base) / t_sixteen) + 1",
        "let td_sweep = base + count * t_sixteen",
        f"let per_sweep = t_sixteen - {SLIDE:.6g}",
        f"let stop_sweep = td_sweep + {SWEEP_REFS + 1} * per_sweep",
        'echo "model_bench f_first = $&f_vco"',
        'echo "model_bench t_div = $&t_div"',
        'echo "model_bench td_sweep = $&td_sweep"',
        'echo "model_bench per_sweep = $&per_sweep"',
        "alterparam tdref = $&td_sweep",
        "alterparam tper = $&per_sweep",
        'set stop_sweep = "$&stop_sweep"',
        "destroy all",
    ]

    # Dead-zone and sampler sweep from the same start
    lines += ["reset", f"tran {MAX_STEP:.3g} $stop_sweep 0 {MAX_STEP:.3g}", f"wrdata sweep.txt {SWEEP_PROBES}",
              f'echo "{SWEEP_DONE}"', "destroy all"]
    return lines


def vco_lines(others, stop, first="first"):
    """The first band's VCTRL steps (or its VMID run alone, to stop), then every other band at VMID."""
    lines = ["reset", tran(stop), f"wrdata {first}.txt {VCO_PROBES}", "destroy all"]
    for band in others:
        lines += [*alter(band_bits(band)), "reset", tran(BAND_STOP), f"wrdata band{band}.txt {VCO_PROBES}",
                  "destroy all"]
    return lines


def helper_sources():
    """REFP and DIV source edges of the helper fixture."""
    rising = {"href": [], "hdiv": []}
    for at, lead in HELPER_PAIRS:
        rising["href"].append(at + max(-lead, 0.0))
        rising["hdiv"].append(at + max(lead, 0.0))
    lines = []
    for name, edges in rising.items():
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + HELPER_EDGE, 1.0), (edge + HELPER_HIGH, 1.0),
                       (edge + HELPER_HIGH + HELPER_EDGE, 0.0)]
        text = " ".join(f"{time:.6g} {{{level:g}*vdd}}" for time, level in points)
        lines.append(f"v{name} {name} 0 pwl({text})")
    return lines


# Some bands at some corners find no operating point by gmin or source stepping (band 11 at fast). The
# fallback transient then runs 20 ns instead of the default 10 us, which with a running VCO never ends.
# The bias takes about 2 us to start from zero, so after that fallback it is still starting, and the
# pumps measured from it read wrong: at fast, band 7, the helper fixture read no up current. A bank
# whose on bits' switch nodes were left to the solver made the stepping fail there; with them set
# near their levels true gmin stepping converged (scratch op runs at fast, band 7). The whole deck
# and the helper fixture, which hold the bias, refuse a run that still falls back. The VCO deck has
# no bias and may fall back.
OPERATING_POINT = ["optran 1 1 1 1n 20n 0"]
FALLBACK = "Transient op started"
SWEEP_DONE = "model_bench sweep done"
BANK_LEVEL = 0.56


def bank_nodesets(band, vdd, bank="xpll.xvco_core.xbank"):
    """Nodesets of the bank's switch and bias nodes: VSS for an on bit, the off-bit level otherwise."""
    level = BANK_LEVEL * vdd
    values = {f"{bank}.vmid": level}
    for bit, on in enumerate(band_bits(band).values()):
        for node in ("sp", "sn", "bias"):
            values[f"{bank}.{node}{bit}"] = 0.0 if on else level
    return ".nodeset " + " ".join(f"v({node})={value:.4g}" for node, value in values.items())


class Runner:
    """ngspice runs of the block fixtures. A band given here is the only one measured, at every VCTRL
    level, which is all that a comparison in that band needs.

    The band table comes from the VCO with its tank loads alone, the helper pump and filter from a
    deck of their own, and only the sweep of the sampler, pump and helper PFD on the running VCO
    from the whole analog deck.
    """

    def __init__(self, band=None, lock_only=False):
        self.band = band
        self.lock_only = lock_only
        self.sweep_band = SWEEP_BAND
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None

    def lines(self, title, settings, includes, extra, control):
        return [f"* todsspll model bench {title} at {self.corner}",
                f".include {self.header}",
                f".include {self.netlist}",
                *(f".include {path}" for path in includes[:-1]),
                *(f".param {key}={value:.12g}" for key, value in settings.items()),
                f".include {includes[-1]}",
                *extra,
                ".control", "set num_threads=1", "option klu", *control, ".endc", ".end"]

    def deck(self, name, title, settings, includes, extra, control):
        return self.ngspice(name, self.lines(title, settings, includes, extra, [*control, "quit"]))

    def run_vco(self, band, others=(), stop=FIRST_STOP, name="model_vco_run", first="first"):
        """VCO deck: band's VCTRL steps (or VMID alone up to stop) and the other bands at VMID."""
        levels = {f"vstep{index + 1}": volts for index, volts in enumerate(LEVELS)}
        settings = band_bits(band) | levels | {"vmid": VMID, "tstep": STEP_AT, "tdwell": DWELL}
        self.vco_deck(name, band, settings, vco_lines(others, stop, first))
        return (self.read(f"{first}.txt", VCO_VECTORS),
                {other: self.read(f"band{other}.txt", VCO_VECTORS) for other in others})

    def run_lock(self, band, centre, name="model_vco_lock"):
        """VCO deck on band alone, LOCK_SPAN under centre until LOCK_SETTLE and LOCK_SPAN over it after."""
        levels = {f"vstep{index + 1}": centre + LOCK_SPAN for index in range(len(LEVELS))}
        settings = band_bits(band) | levels | {"vmid": centre - LOCK_SPAN, "tstep": LOCK_SETTLE, "tdwell": LOCK_DWELL}
        self.vco_deck(name, band, settings, ["reset", tran(LOCK_SETTLE + LOCK_DWELL), f"wrdata {name}.txt {VCO_PROBES}",
                                             "destroy all"])
        return self.read(f"{name}.txt", VCO_VECTORS)

    def vco_deck(self, name, band, settings, control):
        kick = {"vco_p": self.vdd / 2 + 0.1, "vco_n": self.vdd / 2 - 0.1}
        extra = [bank_nodesets(band, self.vdd, "xvl.xvco.xbank"),
                 ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in kick.items())]
        self.deck(name, "VCO", settings, [ROOT / "benches/vco_loaded.sp", ROOT / "benches/model_vco.sp"],
                  extra, [*OPERATING_POINT, *control])

    def run_helper(self):
        """Helper PFD and pump at each VCTRL level, and the loop filter, into helper.txt."""
        settings = {"vmid": VMID, "vwin_lo": WINDOW[0], "vwin_hi": WINDOW[1], "tfilt": FILTER_START,
                    "ifilt": FILTER_AMPS}
        text = self.deck("model_helper_run", "helper pump and filter", settings,
                         [ROOT / "benches/helper_edges.sp", ROOT / "benches/model_helper.sp"], helper_sources(),
                         [*OPERATING_POINT, tran(HELPER_STOP), f"wrdata helper.txt {HELPER_PROBES}"])
        if FALLBACK in text:
            raise BenchError("the helper fixture's operating point came only from the 20 ns transient fallback, "
                             f"where the bias is still starting; see {self.folder / 'model_helper_run.log'}")
        return self.read("helper.txt", HELPER_VECTORS)

    def run_filter(self):
        """The loop filter alone under the helper fixture's current step, into filter.txt."""
        settings = {"vmid": VMID, "tfilt": FILTER_START, "ifilt": FILTER_AMPS}
        self.deck("model_filter_run", "loop filter", settings, [ROOT / "benches/loop_filter_step.sp"], [],
                  [tran(HELPER_STOP), "wrdata filter.txt v(fv)"])
        return self.read("filter.txt", ["fv"])

    def run_sweep(self):
        """Whole deck: the divider's phase at VMID, then the sweep of the sampler and helper PFD."""
        settings = band_bits(self.sweep_band) | {"tdref": REF_DELAY, "tper": T_REF, "vmid": VMID, "sspd_en": 1}
        kick = {"xpll.vco_p": self.vdd / 2 + 0.1, "xpll.vco_n": self.vdd / 2 - 0.1}
        extra = [bank_nodesets(self.sweep_band, self.vdd),
                 ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in kick.items())]
        text = self.deck("model_blocks_run", "sweep", settings,
                         [ROOT / "analog/pll_analog.spice", ROOT / "benches/model_blocks.sp"], extra,
                         [*OPERATING_POINT, *sweep_lines(self.vdd)])
        if SWEEP_DONE not in text:
            raise BenchError(f"the sweep did not end; see {self.folder / 'model_blocks_run.log'}")
        if FALLBACK in text:
            raise BenchError("the operating point came only from the 20 ns transient fallback, where the bias "
                             f"is still starting; see {self.folder / 'model_blocks_run.log'}")
        echoed = {name: float(value) for name, value in ECHO.findall(text)}
        for name in ("f_first", "t_div", "td_sweep", "per_sweep"):
            if name not in echoed or not np.isfinite(echoed[name]):
                raise BenchError(f"the deck printed no {name}; see {self.folder / 'model_blocks_run.log'}")
        return echoed, self.read("sweep.txt", SWEEP_VECTORS)

    def run_pump(self, common, amplitude, outputs=tuple(PUMP_VCTRL)):
        """Sampler and pump alone, with the tank held at common +- each of pump_levels(amplitude) in turn,
        once for each of the PUMP_VCTRL levels named on the pump's output, as {level: data}."""
        sources = []
        for side, sign in (("p", 1), ("n", -1)):
            levels = [common + sign * volts / 2 for volts in pump_levels(amplitude)]
            points = [(0.0, levels[0])]
            for index in range(1, len(levels)):
                start = pump_period(index) - PUMP_SETTLE
                points += [(start, levels[index - 1]), (start + 50e-12, levels[index])]
            sources.append(f"vin_{side} in_{side} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")")
        control = []
        for level in outputs:
            control += [*alter({"vout": PUMP_VCTRL[level]}), "reset", tran(PUMP_STOP),
                        f"wrdata pump_{level}.txt {PUMP_PROBES}", "destroy all"]
        self.deck("model_pump_run", "pump", {"tdref": PUMP_REF, "vout": VMID}, [ROOT / "benches/model_pump.sp"],
                  sources, control)
        return {level: self.read(f"pump_{level}.txt", PUMP_VECTORS) for level in outputs}

    def run_pull(self, band, vctrl, delay, lag_s, name):
        """Whole deck in band, VCTRL forced at vctrl, SSPD_EN low: the VCO alone until PULL_PAUSE, then the
        reference placed by pull_reference. Returns the reference's first edge and the run's data."""
        settings = band_bits(band) | {"tdref": PULL_IDLE, "tper": T_REF, "vmid": vctrl, "sspd_en": 0}
        kick = {"xpll.vco_p": self.vdd / 2 + 0.1, "xpll.vco_n": self.vdd / 2 - 0.1}
        extra = [bank_nodesets(band, self.vdd), ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in kick.items())]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(self.lines("pull", settings, [ROOT / "analog/pll_analog.spice",
                                                                ROOT / "benches/model_blocks.sp"], extra, [])) + "\n")
        session = Session(self.folder, name)
        try:
            text = session.command(*OPERATING_POINT, f"stop when time > {PULL_PAUSE:.6g}", tran(PULL_LONGEST))
            if FALLBACK in text:
                raise BenchError(f"the pull run's operating point came only from the 20 ns transient fallback; "
                                 f"see {session.log_path}")
            session.command(f"wrdata {name}_pause.txt {PULL_PROBES}")
            first = pull_reference(self.read(f"{name}_pause.txt", PULL_VECTORS), delay, lag_s)
            half = self.vdd / 2
            stop = first + delay + PULL_PERIODS * T_REF + T_VCO
            session.command(f"alter @vidle[pwl] = [ 0 {half:.6g} {first:.12g} {half:.6g} {first + 100e-12:.12g} 0 ]",
                            f"alter @vref[pulse] = [ 0 {self.vdd:.6g} {first:.12g} 100p 100p "
                            f"{T_REF / 2 - 100e-12:.6g} {T_REF:.6g} ]",
                            "delete all", f"stop when time > {stop:.12g}", "resume")
            session.command(f"wrdata {name}.txt {PULL_PROBES}")
        finally:
            session.close()
        return first, self.read(f"{name}.txt", PULL_VECTORS)

    def ngspice(self, name, lines):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or (found := NGSPICE_ERROR.search(text)):
            where = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed ({where}); see {log}")
        return text

    def read(self, name, vectors):
        return waveform.read_wrdata(self.folder / name, vectors)


class Session:
    """ngspice in pipe mode on a written deck, so that a transient can be paused, read, altered and resumed."""

    def __init__(self, folder, name):
        self.name = name
        self.log_path = folder / f"{name}.log"
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0

    def command(self, *lines):
        self.count += 1
        marker = f"model_bench_mark_{self.count}"
        self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
        self.process.stdin.flush()
        text = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                self.log.flush()
                joined = "".join(text)
                if found := NGSPICE_ERROR.search(joined):
                    raise BenchError(f"ngspice failed ({found.group(0)}); see {self.log_path}")
                return joined
            text.append(line)
        self.log.flush()
        raise BenchError(f"ngspice stopped in {self.name} (exit code {self.process.wait()}); see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def pump_vctrl(vlock):
    """The two PUMP_VCTRL levels either side of vlock (the nearest pair beyond the window's ends), which
    are all that the gains at vlock are interpolated from."""
    names = sorted(PUMP_VCTRL, key=PUMP_VCTRL.get)
    volts = [PUMP_VCTRL[name] for name in names]
    index = int(np.clip(np.searchsorted(volts, vlock), 1, len(names) - 1))
    return names[index - 1], names[index]


def pump_levels(amplitude):
    """PUMP_HELD with its outer pair moved out to the sampler's held amplitude where that is larger.

    A degenerated pair can still be linear at 1 V, so its limit is read at the largest voltage
    that the sampler holds, as it does after a slip.
    """
    reach = max(PUMP_HELD[-1], amplitude)
    return (*PUMP_HELD[:-2], -reach, reach)


def pump_period(index):
    """Reference edge that opens the first of the two periods of PUMP_HELD[index]."""
    return PUMP_REF + (2 * index + 1) * T_REF


# ----------------------------------------------------------------------------
# Band table
# ----------------------------------------------------------------------------

def frequency_in(data, start, stop, name):
    rising = waveform.within(waveform.crossings(data["time"], data["vdiff"], 0.0, "rise"), start, stop)
    if rising.size < 6:
        raise BenchError(f"{name}: {rising.size} VCO crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    inside = (data["time"] >= start) & (data["time"] <= stop)
    return measure.frequency_from_crossings(rising), float(np.mean(data["vctrl"][inside]))


def band_points(first, others, band=SWEEP_BAND):
    """(band, VCTRL, frequency) from the first run's VMID span and VCTRL steps, then each other band at VMID."""
    windows = [(STEP_AT - VMID_SPAN, STEP_AT)]
    windows += [(STEP_AT + index * DWELL + READ_FROM, STEP_AT + (index + 1) * DWELL) for index in range(len(LEVELS))]
    points = []
    for start, stop in windows:
        hertz, volts = frequency_in(first, start, stop, f"band {band}")
        points.append((band, volts, hertz))
    for other, data in others.items():
        hertz, volts = frequency_in(data, SETTLED, BAND_STOP, f"band {other}")
        points.append((other, volts, hertz))
    return points


def lock_gain(data, target, name):
    """Settled slope of the lock run, the slope over LOCK_EARLY after its step, both in Hz/V, the
    middle of its two VCTRL levels and the VCTRL at which the settled VCO meets target."""
    low, low_v = frequency_in(data, LOCK_SETTLE - LOCK_READ, LOCK_SETTLE, name)
    high, high_v = frequency_in(data, LOCK_SETTLE + LOCK_DWELL - LOCK_READ, LOCK_SETTLE + LOCK_DWELL, name)
    early, early_v = frequency_in(data, LOCK_SETTLE + LOCK_EARLY[0], LOCK_SETTLE + LOCK_EARLY[1], name)
    if not (high > low and high_v > low_v and early_v > low_v):
        raise BenchError(f"{name}: {low / 1e9:.5f} GHz at {low_v:.4f} V and {high / 1e9:.5f} GHz at {high_v:.4f} V, "
                         "want the frequency to rise with VCTRL")
    slope = (high - low) / (high_v - low_v)
    return {"slope": slope, "early": (early - low) / (early_v - low_v), "centre": (low_v + high_v) / 2,
            "vctrl": low_v + (target - low) / slope}


def core_power(data, vdd, start=STEP_AT - VMID_SPAN, stop=STEP_AT):
    """The VCO core's supply power (W) over the VMID span of a run."""
    inside = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"VCO deck: too few samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns for the power")
    return -measure.window_mean(data["time"], data["icore"], start, stop) * vdd


# ----------------------------------------------------------------------------
# Sampler, pump and helper PFD from the sweep
# ----------------------------------------------------------------------------

def sweep_cycles(sweep, vdd, c1_f, c2_f):
    """Lag (VCO cycles), held voltage during the pump pulse (V), pump charge (C), the part of it that C1
    took (C) and the held common mode (V), one row a hold.

    The pump's charge is what the VCTRL source takes plus what the filter's capacitors gain. Where
    the operating point came from a short transient (optran), C1 is still charging through R and
    carries hundreds of fC a period.
    """
    time = sweep["time"]
    half = vdd / 2
    holds = waveform.crossings(time, sweep["strb"], half, "fall")[2:]
    zeros = waveform.crossings(time, sweep["vdiff"], 0.0, "rise")
    pump_up = waveform.crossings(time, sweep["pump"], half, "rise")
    pump_down = waveform.crossings(time, sweep["pump"], half, "fall")
    period = float(np.median(np.diff(holds))) if holds.size > 2 else np.nan
    if holds.size < 10 or zeros.size < 100 or not np.isfinite(period):
        raise BenchError(f"sweep: {holds.size} holds and {zeros.size} VCO crossings are too few")
    f_vco = measure.frequency_from_crossings(zeros[zeros > holds[0]])

    rows = []
    for hold in holds:
        if hold + period > time[-1]:
            break
        nearest = zeros[np.argmin(np.abs(zeros - hold))]
        starts = pump_up[pump_up > hold]
        if not starts.size:
            break
        ends = pump_down[pump_down > starts[0]]
        if not ends.size:
            break
        during = (time >= starts[0]) & (time <= ends[0])
        if np.count_nonzero(during) < 3:
            raise BenchError(f"sweep: the pump pulse after {hold * 1e9:.2f} ns holds too few samples")
        held = float(np.mean(sweep["vs_p"][during] - sweep["vs_n"][during]))
        common = float(np.mean(sweep["vs_p"][during] + sweep["vs_n"][during]) / 2)

        # The varactor draws a VCO-rate current of about 0.15 mA from VCTRL, worth up to 8 fC over a
        # part cycle, so the charge is taken between VCO crossings a whole number of periods apart.
        first = zeros[np.argmin(np.abs(zeros - (hold - 0.5e-9)))]
        last = zeros[np.argmin(np.abs(zeros - (first + period)))]
        inside = (time >= first) & (time <= last)
        charge = float(np.trapezoid(sweep["iforce"][inside], time[inside]))
        filter_charge = c1_f * float(np.interp(last, time, sweep["vzero"]) - np.interp(first, time, sweep["vzero"]))
        charge += filter_charge + c2_f * float(np.interp(last, time, sweep["vctrl"]) - np.interp(first, time, sweep["vctrl"]))
        rows.append(((nearest - hold) * f_vco, held, charge, filter_charge, common))
    if len(rows) < 10:
        raise BenchError(f"sweep: {len(rows)} complete cycles, 10 needed")
    return np.array(rows), f_vco


def sampler_fit(lag, held):
    """Held voltage as a sin(2 pi lag) + b cos(2 pi lag) + c."""
    angle = 2 * np.pi * lag
    matrix = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, c), *_ = np.linalg.lstsq(matrix, held, rcond=None)
    phases = np.sort(np.mod(lag, 1.0))
    gap = float(np.max(np.diff(np.append(phases, phases[0] + 1.0))))
    if gap > 0.4:
        raise BenchError(f"sweep: the lags leave {gap:.2f} of a VCO period uncovered, too much for the sine")
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c), float(np.sign(a))


def lock_common(cycles, amplitude):
    """Median held common mode (V) of the sweep's holds near the zero on the slope where the loop locks.

    The common mode differs by about 80 mV between the two slopes, so a median over both swung by
    32 mV at tt with one hold moving across the band's edge, and the pump's gain with it by 12 %.
    The locking slope is the one on which a later VCO gives more charge. The sweep's own pump charge,
    fitted as a sine of the lag, tells which, though its size and zero are not the still pump's.
    """
    lag, held, charge, common = cycles[:, 0], cycles[:, 1], cycles[:, 2], cycles[:, 4]
    near = np.abs(held) < amplitude / 2
    _, charge_phase, _, _ = sampler_fit(lag, charge)
    locking = near & (np.cos(2 * np.pi * lag + charge_phase) > 0)
    if np.count_nonzero(locking) < 2:
        raise BenchError(f"sweep: {np.count_nonzero(locking)} holds near the zero on the locking slope, 2 needed")
    return float(np.median(common[locking]))


def pump_cycles(data, vdd, period=1):
    """Held voltage during the pump pulse (V) and charge into VCTRL (C) in the second period of every
    PUMP_HELD step, or in the first for period 0."""
    time = data["time"]
    rises = waveform.crossings(time, data["pump"], vdd / 2, "rise")
    falls = waveform.crossings(time, data["pump"], vdd / 2, "fall")
    rows = []
    for index, volts in enumerate(PUMP_HELD):
        edge = pump_period(index) + period * T_REF
        start, stop = edge + PUMP_READ[0], edge + PUMP_READ[1]
        pulse = waveform.within(rises, start, stop)
        ends = falls[falls > pulse[0]] if pulse.size == 1 else np.array([])
        if not ends.size or ends[0] > stop:
            raise BenchError(f"pump fixture: no single pump pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
        during = (time >= pulse[0]) & (time <= ends[0])
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(during) < 3:
            raise BenchError(f"pump fixture: the pulse at {pulse[0] * 1e9:.2f} ns holds too few samples")
        held = float(np.mean(data["vs_p"][during] - data["vs_n"][during]))
        rows.append((held, float(np.trapezoid(data["iout"][inside], time[inside]))))
    return np.array(rows)


def pump_fit(held, charge):
    """Charge per pulse against held voltage as q0 + q_max tanh(g (held - v1) / q_max), returned as
    the slope at the charge's zero (signed), q_max, that zero and the fit's rms.

    The slope is the pump's gm times its pulse width and q_max the tail current times that width.
    q0 is the zero-input current's charge, which near the window's ends leaves the two limits
    unequal (18.6 and -14.9 fC at tt with VCTRL at 0.4 V, where a plain tanh missed by 1.5 fC rms).
    """
    held = np.asarray(held, dtype=float)
    femto = np.asarray(charge, dtype=float) * 1e15
    limit = float(np.max(np.abs(femto)))
    if limit <= 0:
        raise BenchError("pump fixture: no charge at any held voltage")
    slope = float(np.polyfit(held[np.abs(held) < 0.1], femto[np.abs(held) < 0.1], 1)[0])

    def residual(x):
        gain, cap, centre, offset = x
        return offset + cap * np.tanh(gain * (held - centre) / cap) - femto

    fitted = least_squares(residual, [slope, limit, 0.0, 0.0],
                           bounds=([-1e5, 0.3 * limit, -0.2, -0.5 * limit], [1e5, 5 * limit, 0.2, 0.5 * limit]))
    gain, cap, centre, offset = fitted.x
    rms = float(np.sqrt(np.mean(fitted.fun ** 2)))
    if rms > 0.1 * limit:
        raise BenchError(f"pump fixture: the charge misses its tanh fit by {rms:.2f} fC rms")
    share = offset / cap
    zero = centre - cap / gain * math.atanh(share)
    return float(gain * (1 - share ** 2)) * 1e-15, float(cap) * 1e-15, float(zero), rms * 1e-15


def detector_zero(amplitude, phase, offset, zero_v, gain):
    """Lag (VCO cycles) at which the held voltage A sin(2 pi lag + phase) + offset meets the pump's
    zero, on the slope where a late VCO raises VCTRL."""
    ratio = (zero_v - offset) / amplitude
    if abs(ratio) >= 1:
        raise BenchError(f"the held voltage never reaches the pump's zero at {zero_v * 1e3:.0f} mV")
    angle = math.asin(ratio) if gain > 0 else math.pi - math.asin(ratio)
    lag = (angle - phase) / (2 * math.pi)
    return lag - math.floor(lag + 0.5)


def smallest_pulse(predicted, measured):
    """Least pulse the PFD puts out, between the widest predicted pulse that failed to appear and the
    narrowest that did."""
    present = measured > 0
    if not np.any(present):
        raise BenchError("helper PFD: no pulse on one side of the sweep")
    missing = predicted[~present & (predicted > 0)]
    narrowest = float(np.min(measured[present]))
    if not missing.size:
        return 0.0
    return min((float(np.max(missing)) + narrowest) / 2, narrowest)


def helper_gate(sweep, vdd):
    """Dead zone D, lock offset o and the least UP and DN pulse, all in s, by the PFD pulse fit that the
    dz bench read before it took the helper pump's charge window."""
    wave = {"time": sweep["time"], "vdd": sweep["vdd"], "strb": sweep["strb"], "vdiff": sweep["vdiff"],
            "upd": sweep["upd"], "dnd": sweep["dnd"]}
    slide, up, down = deadzone.cycle_table(wave)
    half_width, centre = deadzone.dead_zone(slide, up, down)
    least_up = smallest_pulse(slide - (centre + half_width), up)
    least_down = smallest_pulse((centre - half_width) - slide, down)
    return half_width * 1e-12, deadzone.lock_offset(centre) * 1e-12, least_up * 1e-12, least_down * 1e-12


# ----------------------------------------------------------------------------
# Sampler's pull on the tank
# ----------------------------------------------------------------------------

def hold_delay(sweep, vdd, first_edge, period):
    """Hold (the strobe's fall) after each reference source edge of the sweep (s), their median."""
    holds = waveform.crossings(sweep["time"], sweep["strb"], vdd / 2, "fall")
    holds = holds[holds > first_edge]
    if holds.size < 5:
        raise BenchError(f"sweep: {holds.size} holds after the reference starts, 5 needed for its delay")
    return float(np.median((holds - first_edge) % period))


def pull_reference(paused, delay, lag_s):
    """First reference edge after PULL_PAUSE that makes the middle hold of the read lag the VCO's rising
    crossing by lag_s, on the VCO's crossings up to the pause carried on at their last frequency."""
    rising = waveform.crossings(paused["time"], paused["vdiff"], 0.0, "rise")
    recent = waveform.within(rising, PULL_PAUSE - PULL_FIT, PULL_PAUSE)
    if recent.size < 6:
        raise BenchError(f"pull run: {recent.size} VCO crossings in the {PULL_FIT * 1e9:.0f} ns before the pause")
    hertz = measure.frequency_from_crossings(recent)
    middle = PULL_LEAD_IN + PULL_READ // 2
    wanted = PULL_PAUSE + PULL_LEAD + delay + middle * T_REF + lag_s
    crossing = recent[-1] + round((wanted - recent[-1]) * hertz) / hertz
    return crossing - lag_s - delay - middle * T_REF


def pull_periods(first, data, vdd, centre):
    """Each reference period read: its hold (s), the VCO's rising crossing less the hold (s), taking the
    crossing nearest centre after the hold so that lags about the detector's zero do not wrap, and the
    VCO's frequency from that hold to the next (Hz)."""
    holds = waveform.crossings(data["time"], data["strb"], vdd / 2, "fall")
    holds = holds[holds > first]
    rising = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    if holds.size < PULL_PERIODS + 1:
        raise BenchError(f"pull run: {holds.size} holds after the reference starts, {PULL_PERIODS + 1} needed")
    rows = []
    for start, stop in zip(holds[PULL_LEAD_IN:PULL_PERIODS], holds[PULL_LEAD_IN + 1:PULL_PERIODS + 1]):
        inside = waveform.within(rising, start, stop)
        if inside.size < 6:
            raise BenchError(f"pull run: {inside.size} VCO crossings between holds at {start * 1e9:.2f} ns")
        nearest = rising[np.argmin(np.abs(rising - (start + centre)))]
        rows.append((start, nearest - start, measure.frequency_from_crossings(inside)))
    return np.array(rows)


def pull_figures(early, late, target):
    """Sampler's pull (1/s): the late run's frequency less the early one's, period by period, as a share
    of target per second of the difference in their lags, with each run's mean lag (s) and frequency
    (Hz). The runs are the pull_periods rows of the two sides."""
    lags = (float(np.mean(early[:, 1])), float(np.mean(late[:, 1])))
    levels = (float(np.mean(early[:, 2])), float(np.mean(late[:, 2])))
    if early.shape != late.shape or lags[1] - lags[0] < PULL_SPAN / 3:
        raise BenchError(f"pull runs: lags of {lags[0] * 1e12:.1f} and {lags[1] * 1e12:.1f} ps leave too little "
                         "between the two sides for the pull")
    return (levels[1] - levels[0]) / target / (lags[1] - lags[0]), lags, levels


# ----------------------------------------------------------------------------
# Varactor's lag and the pump's memory
# ----------------------------------------------------------------------------

def cycle_table(data, start, stop):
    """Frequency (Hz) and mean VCTRL (V) of each VCO cycle between start and stop, at its middle (s)."""
    rising = waveform.within(waveform.crossings(data["time"], data["vdiff"], 0.0, "rise"), start, stop)
    if rising.size < 20:
        raise BenchError(f"{rising.size} VCO cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    time = data["time"]
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (data["vctrl"][1:] + data["vctrl"][:-1]) / 2)])
    at = np.interp(rising, time, area)
    return (rising[1:] + rising[:-1]) / 2, 1 / np.diff(rising), np.diff(at) / np.diff(rising)


def kvco_lag(data, step_at=None, before=LOCK_READ):
    """Lagging share of K_vco and its time constant (s) from the lock run's step, with the settled slope
    (Hz/V) and the fit's rms (Hz).

    Each VCO cycle's frequency is fitted as f0 + K ((1 - share) v + share w), with v the cycle's mean VCTRL
    and w its first-order lag, from before the step to the end of the run.
    """
    step_at = LOCK_SETTLE if step_at is None else step_at
    middle, hertz, volts = cycle_table(data, step_at - before, data["time"][-1])
    best = None
    for tau in LAG_TAUS:
        late = np.empty_like(volts)
        late[0] = volts[0]
        for index in range(1, volts.size):
            decay = math.exp(-(middle[index] - middle[index - 1]) / tau)
            late[index] = volts[index] + (late[index - 1] - volts[index]) * decay
        matrix = np.column_stack([np.ones_like(volts), volts, late - volts])
        solution, *_ = np.linalg.lstsq(matrix, hertz, rcond=None)
        rms = float(np.sqrt(np.mean((matrix @ solution - hertz) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, tau, solution)
    rms, tau, (_, slope, lagging) = best
    if slope <= 0:
        raise BenchError(f"lock run: the frequency falls with VCTRL ({slope / 1e6:.1f} MHz/V) in the lag fit")
    share = lagging / slope
    if not LAG_LIMITS[0] <= share <= LAG_LIMITS[1]:
        raise BenchError(f"lock run: a lagging share of {share:.2f} of K_vco lies outside {LAG_LIMITS}")
    return share, tau, slope, rms


def pump_memory(first, second, slope):
    """Share of the previous period's held voltage in the pump's charge.

    first and second are the (held voltage, charge) rows of the first and second period of every
    PUMP_HELD level, and slope is the charge per volt. The first period's charge less the second's
    is slope * memory * (previous held less this one), fitted over the steps between levels within
    MEMORY_REACH of zero, where the pump is linear.
    """
    previous = second[:-1, 0]
    held = first[1:, 0]
    extra = first[1:, 1] - second[1:, 1]
    inside = (np.abs(previous) < MEMORY_REACH) & (np.abs(held) < MEMORY_REACH)
    drive = slope * (previous - held)[inside]
    if np.count_nonzero(inside) < 3 or not np.any(np.abs(drive) > 0):
        raise BenchError("pump fixture: too few steps between small levels for the pump's memory")
    return float(np.sum(drive * extra[inside]) / np.sum(drive ** 2))


# ----------------------------------------------------------------------------
# Helper pump and filter from the fixtures
# ----------------------------------------------------------------------------

def helper_pulses(data, vdd):
    """Width (s) at half swing and charge into VCTRL (C) of the helper's short and long pulse on each
    side at each VCTRL level, as {(side, level): ((short width, charge), (long width, charge))}."""
    time = data["time"]
    half = vdd / 2
    found = {}
    for level in HELPER_LEVELS:
        current = data[f"ihelp_{level}"]
        for side, windows in HELPER_PULSES.items():
            own, other = ("upd", "dnd") if side == "up" else ("dnd", "upd")
            pulses = []
            for start, stop in windows:
                name = f"helper fixture, {side} at {level} VCTRL, {start * 1e9:.1f} to {stop * 1e9:.1f} ns"
                rises = waveform.within(waveform.crossings(time, data[f"{own}_{level}"], half, "rise"), start, stop)
                if rises.size != 1:
                    raise BenchError(f"{name}: {rises.size} {own.upper()} pulses, want one")
                if deadzone.pulse_width(time, data[f"{other}_{level}"], half, start, stop) > 0:
                    raise BenchError(f"{name}: {other.upper()} pulses as well")
                width = deadzone.pulse_width(time, data[f"{own}_{level}"], half, start, stop)
                inside = (time >= start) & (time <= stop)
                pulses.append((width, float(np.trapezoid(current[inside], time[inside]))))
            (short, _), (long, _) = pulses
            if not SHORT_WIDTHS[0] <= short <= SHORT_WIDTHS[1] or long - short < 0.5e-9:
                raise BenchError(f"helper fixture, {side} at {level} VCTRL: pulses of {short * 1e12:.0f} and "
                                 f"{long * 1e12:.0f} ps, want a short one of {SHORT_WIDTHS[0] * 1e12:.0f} to "
                                 f"{SHORT_WIDTHS[1] * 1e12:.0f} ps and a long one 0.5 ns wider")
            found[(side, level)] = tuple(pulses)
    return found


def helper_currents(pulses):
    """Up and down current at each VCTRL level, the long less the short pulse's charge over the width
    between them. The widths are those of UPD and DND at half swing, as pfd_dz puts them out."""
    currents = {}
    for key, ((short, short_charge), (long, long_charge)) in pulses.items():
        currents[key] = (long_charge - short_charge) / (long - short)
    for level in HELPER_LEVELS:
        up, down = currents[("up", level)], currents[("down", level)]
        if not (up > 0 > down):
            raise BenchError(f"helper pump at {level} VCTRL: up {up * 1e3:.3f} mA, down {down * 1e3:.3f} mA, "
                             "want up sourcing and down sinking")
    return currents


def helper_lost_widths(pulses, currents):
    """Width each pump loses at each VCTRL level: the short pulse's UPD or DND width less its charge
    over the current. The up pump's stretch after UPD falls makes it negative where it gains."""
    return {key: short - charge / currents[key] for key, ((short, charge), _) in pulses.items()}


def filter_fit(first):
    """R, C1 and C2 from the filter's voltage under a current step."""
    time = first["time"]
    after = time >= FILTER_START + 25e-12
    elapsed = time[after] - FILTER_START - 25e-12
    rise = first["fv"][after] - np.interp(FILTER_START, time, first["fv"])
    if rise[-1] <= 0:
        raise BenchError("loop filter: the voltage does not rise under the current step")

    def model(x):
        r, c1, c2 = x[0] * 1e3, x[1] * 1e-12, x[2] * 1e-12
        total = c1 + c2
        tau = r * c1 * c2 / total
        return FILTER_AMPS / total * (elapsed + r * c1 ** 2 / total * (1 - np.exp(-elapsed / tau)))

    fitted = least_squares(lambda x: (model(x) - rise) / rise[-1], [4.0, 40.0, 2.5],
                           bounds=([0.1, 1.0, 0.05], [100.0, 500.0, 50.0]))
    worst = float(np.max(np.abs(fitted.fun)))
    if worst > 0.02:
        raise BenchError(f"loop filter: the R-C1 || C2 response misses the step by {worst * 100:.1f} %")
    r, c1, c2 = fitted.x
    return r * 1e3, c1 * 1e-12, c2 * 1e-12


# ----------------------------------------------------------------------------
# Helper flag from its fixture
# ----------------------------------------------------------------------------

# Each pair of the flag fixture is a helper error, DIV less REFP. The first, at the PFD's own lock
# point, clears its power-up state. A coarse run steps each side in 10 ps out to pulses wide enough
# for the dead zone's line fit, and a second run steps in 2.5 ps across each place where a pulse,
# the flag or the pump's charge first shows. One run in 2.5 ps steps over the whole span cost about
# twice as much. FLAG_CLR is high between pairs, late enough for slow, where the flag rises 1.2 ns
# after the source edges (debug run probe_slow of the work on the slip). Its edges sit 1.3 ps off
# the 5 ps step grid, because on the grid the time step collapsed at the clear edge at 248.4 ns at
# tt and at slow and -40 C with the flag set from the pump's copies.
FLAG_COARSE  = np.round(np.linspace(40e-12, 300e-12, 27), 15)
FLAG_FINE    = 2.5e-12
FLAG_START   = 10e-9
FLAG_PERIOD  = 4e-9
FLAG_HIGH    = 0.8e-9
FLAG_CLEAR   = (2.4013e-9, 3.2013e-9)
FLAG_EDGE    = 100e-12
FLAG_STEP    = 5e-12
FLAG_VECTORS = ["upd", "dnd", "flag", "pump"]
FLAG_PROBES  = "v(fup) v(fdn) v(fflag) i(vfv)"

# A pair moves charge when the pump puts more than FLAG_CHARGE into VCTRL, 2.5 ps of its 0.8 mA.
# Pairs that leave the pump's switches off read under 0.1 fC, and the first pair past them 2 to 30 fC.
FLAG_CHARGE  = 2e-15


def flag_errors():
    """Errors of the coarse run (s)."""
    return np.concatenate([[0.0], FLAG_COARSE, -FLAG_COARSE])


def fine_errors(table):
    """Errors of the second run (s): the lock point, then FLAG_FINE steps inside each coarse interval
    where a pulse, the flag or the pump's charge first shows on either side."""
    errors = []
    for side, column in ((1, 1), (-1, 2)):
        rows = table[side * table[:, 0] > 0]
        error = side * rows[:, 0]
        for on in (rows[:, column] > 0, rows[:, 3] > 0, side * rows[:, 4] > FLAG_CHARGE):
            if on.all() or not on.any():
                continue
            first = error[on].min()
            below = error[error < first]
            if below.size:
                errors += [side * value for value in np.arange(below.max() + FLAG_FINE, first - FLAG_FINE / 2,
                                                               FLAG_FINE)]
    return np.concatenate([[0.0], np.unique(np.round(np.array(errors, dtype=float), 15))])


def flag_sources(errors):
    """REF, DIV and FLAG_CLR sources of the flag fixture for errors (s)."""
    rising = {"fref": [], "fdiv": []}
    clear = [(0.0, 1.0), (FLAG_START - 3e-9, 1.0), (FLAG_START - 3e-9 + FLAG_EDGE, 0.0)]
    for index, lead in enumerate(errors):
        at = FLAG_START + index * FLAG_PERIOD
        rising["fref"].append(at + max(-lead, 0.0))
        rising["fdiv"].append(at + max(lead, 0.0))
        clear += [(at + FLAG_CLEAR[0], 0.0), (at + FLAG_CLEAR[0] + FLAG_EDGE, 1.0),
                  (at + FLAG_CLEAR[1], 1.0), (at + FLAG_CLEAR[1] + FLAG_EDGE, 0.0)]
    waves = {}
    for name, edges in rising.items():
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + HELPER_EDGE, 1.0), (edge + FLAG_HIGH, 1.0),
                       (edge + FLAG_HIGH + HELPER_EDGE, 0.0)]
        waves[name] = points
    waves["fclr"] = clear
    return [f"v{name} {name} 0 pwl(" + " ".join(f"{time:.12g} {{{level:g}*vdd}}" for time, level in points) + ")"
            for name, points in waves.items()]


def run_flag(runner, errors, name):
    """Flag fixture for errors (s): each pair's UPD and DND, HELPER_FLAG and the pump's current.

    The step is held to 5 ps, because at 6 ps the time step collapsed at slow 68.4 ns into the run
    (run flag_slow of the work on the slip).
    """
    stop = FLAG_START + errors.size * FLAG_PERIOD
    text = runner.deck(name, "helper flag", {"vmid": VMID},
                       [ROOT / "benches/helper_edges.sp", ROOT / "benches/model_flag.sp"], flag_sources(errors),
                       [*OPERATING_POINT, f"tran {FLAG_STEP:.3g} {stop:.6g} 0 {FLAG_STEP:.3g}",
                        f"wrdata {name}.txt {FLAG_PROBES}"])
    if FALLBACK in text:
        raise BenchError("the flag fixture's operating point came only from the 20 ns transient fallback; "
                         f"see {runner.folder / (name + '.log')}")
    return runner.read(f"{name}.txt", FLAG_VECTORS)


def flag_table(data, vdd, errors):
    """Helper error, UPD and DND width (s), HELPER_FLAG's verdict and the pump's charge into VCTRL (C)
    of each pair of errors."""
    time = data["time"]
    half = vdd / 2
    rows = []
    for index, error in enumerate(errors):
        at = FLAG_START + index * FLAG_PERIOD
        start, stop = at - 0.4e-9, at + FLAG_CLEAR[0]
        if np.interp(start, time, data["flag"]) > half:
            raise BenchError(f"flag fixture: HELPER_FLAG not cleared before the pair at {at * 1e9:.1f} ns")
        up = deadzone.pulse_width(time, data["upd"], half, start, stop)
        down = deadzone.pulse_width(time, data["dnd"], half, start, stop)
        flagged = float(np.interp(stop - 50e-12, time, data["flag"])) > half
        inside = (time >= start) & (time <= stop)
        charge = float(np.trapezoid(data["pump"][inside], time[inside]))
        rows.append((error, up, down, flagged, charge))
    return np.array(rows)


def step_point(error, on, what):
    """Error midway between the last pair with on false and the first with it true (s)."""
    if on.all() or not on.any():
        raise BenchError(f"flag fixture: {what} {'at every' if on.all() else 'at no'} pair")
    first, last = error[on].min(), error[~on].max()
    if last > first:
        raise BenchError(f"flag fixture: {what} stops at {last * 1e12:.1f} ps, beyond its start at "
                         f"{first * 1e12:.1f} ps")
    return (first + last) / 2


def flag_margins(table):
    """Error past the fixture's own dead-zone edge at which HELPER_FLAG sets, UP and DN (s), with the
    trip points, the least errors that put a pulse on UPD and DND, the errors at which the pump's
    first charge moves, and the gap from the trip point to that charge."""
    found = {}
    for side, column, other, name in ((1, 1, 2, "up"), (-1, 2, 1, "down")):
        rows = table[side * table[:, 0] > 0]
        error, width, flagged, charge = side * rows[:, 0], rows[:, column], rows[:, 3] > 0, side * rows[:, 4]
        if np.any(rows[:, other] > 0):
            raise BenchError(f"flag fixture: the {name} side's pairs pulse the other output")
        if np.any(charge < -FLAG_CHARGE):
            raise BenchError(f"flag fixture: the {name} side's pairs move charge the other way")
        edge, _ = deadzone.edge_of_pulses(error * 1e12, width * 1e12, f"flag fixture {name.upper()}")
        trip = step_point(error, flagged, f"HELPER_FLAG on the {name} side")
        first = step_point(error, charge > FLAG_CHARGE, f"the {name} pump's charge")
        found[name] = {"margin": trip - edge * 1e-12, "trip": trip, "edge": edge * 1e-12,
                       "pulse": error[width > 0].min(), "charge": first, "gap": first - trip}
    return found


def helper_flag(runner, params):
    """Parameters with the flag's margins past D, and the figures behind them."""
    coarse = flag_table(run_flag(runner, flag_errors(), "model_flag_run"), runner.vdd, flag_errors())
    errors = fine_errors(coarse)
    fine = flag_table(run_flag(runner, errors, "model_flag_fine"), runner.vdd, errors)
    table = np.vstack([coarse, fine[1:]])
    found = flag_margins(table[np.argsort(table[:, 0], kind="stable")])
    up, down = found["up"], found["down"]

    # The pump's chains swallow pulses well past the PFD's least one, so the model's helper moves
    # charge only from the fixture's first charge on, taken past the fixture's own dead-zone edge.
    charge_up = max(up["charge"] - up["edge"], params.min_pulse_up_s)
    charge_down = max(down["charge"] - down["edge"], params.min_pulse_down_s)
    params = replace(params, flag_margin_up_s=up["margin"], flag_margin_down_s=down["margin"],
                     min_pulse_up_s=charge_up, min_pulse_down_s=charge_down)
    dead, offset = params.dead_zone_s, params.helper_offset_s
    figures = {
        "flag_fixture_dead_zone_ps": (up["edge"] + down["edge"]) / 2 * 1e12,
        "flag_trip_up_ps": up["trip"] * 1e12,
        "flag_trip_down_ps": down["trip"] * 1e12,
        "flag_first_up_pulse_ps": up["pulse"] * 1e12,
        "flag_first_down_pulse_ps": down["pulse"] * 1e12,
        "flag_first_up_charge_ps": up["charge"] * 1e12,
        "flag_first_down_charge_ps": down["charge"] * 1e12,
        "flag_gap_up_ps": up["gap"] * 1e12,
        "flag_gap_down_ps": down["gap"] * 1e12,
        "flag_gap_ps": max(up["gap"], down["gap"]) * 1e12,
        "flag_margin_up_ps": up["margin"] * 1e12,
        "flag_margin_down_ps": down["margin"] * 1e12,
        "charge_pulse_up_ps": charge_up * 1e12,
        "charge_pulse_down_ps": charge_down * 1e12,
        "charge_window_up_ps": (dead - offset + charge_up) * 1e12,
        "charge_window_down_ps": -(dead + offset + charge_down) * 1e12,
        "slip_trip_late_ps": (dead - offset + up["margin"]) * 1e12,
        "slip_trip_early_ps": -(dead + offset + down["margin"]) * 1e12,
    }
    return params, figures


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def lock_vctrl(params, band):
    try:
        return brentq(lambda volts: float(params.bands.frequency(band, volts)) - params.f_target, 0.0, params.vdd)
    except ValueError:
        raise BenchError(f"band {band} does not reach {params.f_target / 1e9:.3f} GHz between the rails") from None


def start_errors(params, constants, band):
    """VCO errors at VMID that the band search can leave, in ERROR_STEP_HZ steps either side of zero.

    The search picks the band whose count is nearest the target, so the error reaches half the wider
    band step beside the preset band plus one count, and never less than ERROR_LEAST_HZ.
    """
    count_hz = RATIO * COUNT_DIVIDE * F_REF / (LOGIC_DIVIDE * constants["COUNT_WINDOW_CYCLES"])
    here = float(params.bands.frequency(band, params.vmid))
    steps = [abs(here - float(params.bands.frequency(other, params.vmid))) for other in (band - 1, band + 1)
             if 0 <= other <= 15]
    reach = max(ERROR_LEAST_HZ, ERROR_STEP_HZ * math.ceil((max(steps) / 2 + count_hz) / ERROR_STEP_HZ - 1e-9))
    errors = [0.0]
    for index in range(1, int(round(reach / ERROR_STEP_HZ)) + 1):
        errors += [index * ERROR_STEP_HZ, -index * ERROR_STEP_HZ]
    return errors, max(steps), count_hz


def lock_sweep(params, constants, band, errors):
    """Worst lock time over start errors and start phases, with the case that gave it.

    Each start error is the VCO's distance from the target at VMID in the preset band, so the band
    table is moved by the error less the band's own distance.
    """
    phases = [index * T_VCO / VCO_PHASES for index in range(-VCO_PHASES // 2, VCO_PHASES // 2)]
    phases += [index * T_REF / REF_PHASES for index in range(-REF_PHASES // 2, REF_PHASES // 2) if index]
    own = float(params.bands.frequency(band, params.vmid)) - params.f_target
    worst, case, unlocked = -1.0, None, 0
    for error in errors:
        for phase in phases:
            run = lock_run(params, constants, band=band, start_offset_hz=error - own, start_phase_s=phase,
                           cycles=LOCK_CYCLES)
            time = run.lock_time_s
            if not np.isfinite(time):
                unlocked += 1
                time = LOCK_CYCLES * T_REF
            if time > worst:
                worst, case = time, (error, phase, run)
    return worst, case, unlocked, len(errors) * len(phases)


def measured_params(runner):
    """Loop parameters from the block fixtures' ngspice runs, with the figures behind them."""
    vdd = runner.vdd

    # Band table on the VCO deck
    first, others = runner.run_vco(runner.sweep_band, TABLE_BANDS)
    bands = BandTable(band_points(first, others, runner.sweep_band))

    # Lock band settled on the VCO deck, run again about its own lock point where the table's lies
    # outside the span
    table = LoopParams(f_ref=F_REF, ratio=RATIO, bands=bands, amplitude_v=0.0, pump_charge_per_volt=0.0,
                       pump_charge_max=1.0, icp_up=0.0, icp_down=0.0, dead_zone_s=0.0, helper_offset_s=0.0,
                       r_ohm=1.0, c1_f=1.0, c2_f=1.0, vmid=VMID, vdd=vdd)
    band = table.nearest_band() if runner.band is None else runner.band
    table_vlock = lock_vctrl(table, band)
    table_kvco = table.kvco(band, table_vlock)
    lock_data = runner.run_lock(band, table_vlock)
    lock = lock_gain(lock_data, table.f_target, f"lock run on band {band}")
    lock_runs = 1
    if abs(lock["vctrl"] - lock["centre"]) > LOCK_SPAN:
        lock_data = runner.run_lock(band, lock["vctrl"], "model_vco_lock_again")
        lock = lock_gain(lock_data, table.f_target, f"second lock run on band {band}")
        lock_runs = 2
        if abs(lock["vctrl"] - lock["centre"]) > LOCK_SPAN:
            raise BenchError(f"band {band}: the settled lock point {lock['vctrl']:.4f} V lies outside the second "
                             f"lock run's span about {lock['centre']:.4f} V")
    vlock = lock["vctrl"]

    # Helper pump through pfd_dz, and the filter. A comparison in lock runs the filter alone and leaves
    # the helper's currents at zero, and the comparison refuses a step in which the model's helper fires.
    if runner.lock_only:
        r_ohm, c1, c2 = filter_fit(runner.run_filter())
        pulses, lost = {}, {key: 0.0 for key in (("up", level) for level in HELPER_LEVELS)}
        lost |= {("down", level): 0.0 for level in HELPER_LEVELS}
        currents = dict(lost)
    else:
        fixture = runner.run_helper()
        r_ohm, c1, c2 = filter_fit(fixture)
        pulses = helper_pulses(fixture, vdd)
        currents = helper_currents(pulses)
        lost = helper_lost_widths(pulses, currents)

    # Sampler, pump and helper PFD on the running VCO
    echoed, sweep = runner.run_sweep()
    cycles, f_sweep = sweep_cycles(sweep, vdd, c1, c2)
    amplitude, phase, held_offset, _ = sampler_fit(cycles[:, 0], cycles[:, 1])
    dead_zone, offset, least_up, least_down = helper_gate(sweep, vdd)

    # The sweep slides the VCO by 50 ps a period, and the pump's mirrors still carry the previous
    # period's held voltage, which made the pump read four times too weak and its zero 34 ps late at
    # tt. The pump is measured on a still tank instead, at the sweep's common mode near the zero, with
    # its output at the two levels either side of the lock point.
    common = lock_common(cycles, amplitude)
    pump_runs = runner.run_pump(common, amplitude, pump_vctrl(vlock))
    held_charge = {level: pump_cycles(data, vdd) for level, data in pump_runs.items()}
    pump = {level: pump_fit(*rows.T) for level, rows in held_charge.items()}
    memory = {level: pump_memory(pump_cycles(data, vdd, period=0), held_charge[level], pump[level][0])
              for level, data in pump_runs.items()}

    params = LoopParams(
        f_ref=F_REF, ratio=RATIO, bands=bands.pinned(band, vlock, table.f_target, lock["slope"]),
        amplitude_v=amplitude, pump_charge_per_volt=0.0, pump_charge_max=1.0, icp_up=0.0, icp_down=0.0,
        dead_zone_s=dead_zone, helper_offset_s=offset, min_pulse_up_s=least_up, min_pulse_down_s=least_down,
        r_ohm=r_ohm, c1_f=c1, c2_f=c2, vmid=VMID, vdd=vdd,
        source=f"model bench at {runner.corner}", corner=runner.corner)

    # Pump and helper at the lock point's VCTRL
    def at_lock(values, levels=HELPER_LEVELS):
        return float(np.interp(vlock, [PUMP_VCTRL[level] for level in levels], values))

    gain = at_lock([pump[level][0] for level in pump], pump)
    charge_max = at_lock([pump[level][1] for level in pump], pump)
    zero_v = at_lock([pump[level][2] for level in pump], pump)
    zero_lag = detector_zero(amplitude, phase, held_offset, zero_v, gain)

    # The model's lag runs from the pump's charge zero, which lies zero_lag after the sampler's
    # zero, so the helper's error there is the dz bench's offset plus that lag.
    pump_offset = float(deadzone.wrap((offset + zero_lag / f_sweep) * 1e12)) * 1e-12

    icp_up = at_lock([currents[("up", level)] for level in HELPER_LEVELS])
    icp_down = at_lock([-currents[("down", level)] for level in HELPER_LEVELS])
    lost_up = at_lock([lost[("up", level)] for level in HELPER_LEVELS])
    lost_down = at_lock([lost[("down", level)] for level in HELPER_LEVELS])
    pump_share = at_lock([memory[level] for level in pump], pump)

    # Varactor's lag from the lock run's step, and the sampler's pull on the whole deck at the lock
    # point, the reference placed either side of the detector's zero
    lag_share, lag_tau, lag_slope, lag_rms = kvco_lag(lock_data)
    delay = hold_delay(sweep, vdd, echoed["td_sweep"], echoed["per_sweep"])
    zero_s = zero_lag / f_sweep
    sides = []
    for side, name in zip(PULL_SIDES, ("early", "late")):
        first, data = runner.run_pull(band, vlock, delay, zero_s + side * PULL_SPAN, f"model_pull_{name}")
        sides.append(pull_periods(first, data, vdd, zero_s))
    pull, pull_lags_s, pull_hertz = pull_figures(*sides, params.f_target)

    params = replace(params, pump_charge_per_volt=abs(gain), pump_charge_max=charge_max, helper_offset_s=pump_offset,
                     icp_up=icp_up, icp_down=icp_down, lost_up_s=lost_up, lost_down_s=lost_down,
                     pull_per_s=pull, kvco_lag_fraction=lag_share, kvco_lag_s=lag_tau, pump_memory=pump_share)

    # VCO core power at the preset band and VMID, which a comparison in one band does not need
    vco_power = None
    if runner.band is None:
        if band != runner.sweep_band:
            first, _ = runner.run_vco(band, stop=STEP_AT, name="model_vco_power", first="power")
        vco_power = core_power(first, vdd)

    figures = {"sweep_band_f_vmid_ghz": echoed["f_first"] / 1e9}
    for band_code, volts, hertz in bands.points:
        figures[f"f_band{int(band_code)}_{volts * 1000:.0f}mv_ghz"] = hertz / 1e9
    figures |= {
        "band_fit_residual_mhz": bands.residual_hz / 1e6,
        "preset_band": band,
        "lock_vctrl_table_v": table_vlock,
        "kvco_table_mhz_per_v": table_kvco / 1e6,
        "lock_runs": lock_runs,
        "lock_vctrl_v": vlock,
        "kvco_lock_mhz_per_v": lock["slope"] / 1e6,
        "kvco_lock_early_mhz_per_v": lock["early"] / 1e6,
        "kvco_mhz_per_v": params.kvco(band, vlock) / 1e6,
        "amplitude_v": amplitude,
        "held_common_v": common,
    }
    for level, (level_gain, level_max, level_zero, level_rms) in pump.items():
        figures |= {
            f"pump_charge_fc_per_mv_{level}": abs(level_gain) * 1e12,
            f"pump_charge_max_fc_{level}": level_max * 1e15,
            f"pump_zero_mv_{level}": level_zero * 1e3,
            f"pump_fit_rms_fc_{level}": level_rms * 1e15,
            f"pump_charge_reach_fc_{level}": float(np.min(np.abs(held_charge[level][-2:, 1]))) * 1e15,
            f"pump_memory_{level}": memory[level],
        }
    figures |= {
        "pump_charge_fc_per_mv": abs(gain) * 1e12,
        "detector_gain_fc_per_rad": abs(gain) * amplitude * 1e15,
        "pump_charge_max_fc": charge_max * 1e15,
        "pump_zero_mv": zero_v * 1e3,
        "pump_fit_rms_fc": max(level[3] for level in pump.values()) * 1e15,
        "detector_zero_ps": zero_lag / f_sweep * 1e12,
        "sweep_charge_max_fc": float(np.max(np.abs(cycles[:, 2]))) * 1e15,
        "pump_memory": pump_share,
        "kvco_lag_fraction": lag_share,
        "kvco_lag_ns": lag_tau * 1e9,
        "kvco_lag_slope_mhz_per_v": lag_slope / 1e6,
        "kvco_lag_fit_rms_khz": lag_rms / 1e3,
        "hold_delay_ps": delay * 1e12,
        "pull_lag_early_ps": (pull_lags_s[0] - zero_s) * 1e12,
        "pull_lag_late_ps": (pull_lags_s[1] - zero_s) * 1e12,
        "pull_f_early_ppm": (pull_hertz[0] / params.f_target - 1) * 1e6,
        "pull_f_late_ppm": (pull_hertz[1] / params.f_target - 1) * 1e6,
        "pull_ppm_per_ps": pull / 1e6,
    }
    for (side, level), amps in sorted(currents.items()):
        figures[f"icp_{side}_{level}_ma"] = abs(amps) * 1e3
    for (side, level), seconds in sorted(lost.items()):
        figures[f"lost_{side}_{level}_ps"] = seconds * 1e12
    for (side, level), ((short, _), (long, _)) in sorted(pulses.items()):
        figures[f"pulse_{side}_{level}_short_ps"] = short * 1e12
        figures[f"pulse_{side}_{level}_long_ps"] = long * 1e12
    figures |= {
        "icp_ma": min(icp_up, icp_down) * 1e3,
        "lost_up_ps": lost_up * 1e12,
        "lost_down_ps": lost_down * 1e12,
        "dead_zone_ps": dead_zone * 1e12,
        "helper_offset_ps": offset * 1e12,
        "helper_offset_pump_ps": pump_offset * 1e12,
        "helper_idle_margin_ps": min(dead_zone - abs(pump_offset), T_VCO / 2 - dead_zone - abs(pump_offset)) * 1e12,
        "least_up_pulse_ps": least_up * 1e12,
        "least_down_pulse_ps": least_down * 1e12,
        "r_kohm": r_ohm / 1e3,
        "c1_pf": c1 * 1e12,
        "c2_pf": c2 * 1e12,
    }
    if vco_power is not None:
        figures["vco_power_mw"] = vco_power * 1e3
    return params, band, vlock, figures


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        constants = rtl_constants()
    except ParameterError as error:
        raise BenchError(str(error)) from None
    runner = Runner()
    params, band, vlock, figures = measured_params(runner)
    params, flag_figures = helper_flag(runner, params)
    for name, value in (figures | flag_figures).items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")

    # Model, with and without the sampler's pull, the varactor's lag and the pump's memory
    plain = replace(params, pull_per_s=0.0, kvco_lag_fraction=0.0, pump_memory=0.0)
    crossover, margin = linear.margins(plain, band, vlock)
    print(f"crossover_plain_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_plain_deg = {margin:.2f}")
    crossover, margin = linear.margins(params, band, vlock)
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")
    errors, band_step, count_hz = start_errors(params, constants, band)
    print(f"band_step_mhz = {band_step / 1e6:.2f}")
    print(f"count_step_mhz = {count_hz / 1e6:.3f}")
    print(f"lock_start_error_reach_mhz = {max(errors) / 1e6:.1f}")
    worst, (error, phase, run), unlocked, count = lock_sweep(params, constants, band, errors)
    print(f"lock_cases = {count}")
    print(f"lock_unlocked_cases = {unlocked}")
    print(f"lock_worst_start_error_mhz = {error / 1e6:.1f}")
    print(f"lock_worst_start_phase_ps = {phase * 1e12:.1f}")
    print(f"lock_worst_handover_us = {run.handover_s * 1e6:.3f}")
    print(f"lock_time_us = {worst * 1e6:.3f}")

    # Handover and slips on the sequencer
    for line in sequences.summary(*sequences.run_sequences(params, constants, band), constants):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, deadzone.DeadZoneError, ParameterError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
