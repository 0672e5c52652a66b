#!/usr/bin/env python3
# ============================================================================
# loop_bench.py  closed-loop transistor benches: loop and spur
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import measure, waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Frequency plan and run lengths
# ----------------------------------------------------------------------------

F_REF       = 200e6
RATIO       = 16
T_REF       = 1 / F_REF
T_VCO       = T_REF / RATIO
F_TARGET    = RATIO * F_REF
REF_DELAY   = 12e-9
REF_EDGE    = 100e-12
PROBE_STOP  = 15e-9
PROBE_FROM  = 8e-9
PRESET_FROM = 20e-9
PRESET_STOP = 40e-9
MAX_STEP    = 6e-12
START_ERROR = -80e-12
SSPD_DELAY  = 0.4e-9
RELEASE     = 0.2e-9
FLL_DELAY   = 2 * T_REF
HELPER_AMPS = 0.8e-3
NUDGES      = (0.0, 1e-3, -1e-3, 2e-3, -2e-3)

MODES = {
    "loop": {"stop": 1.2e-6, "sspd_en": 1, "fll_en": 1, "start_error": START_ERROR},
    "spur": {"stop": 0.6e-6, "sspd_en": 1, "fll_en": 0, "start_error": 0.0},
}

NGSPICE_ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                           r"Unable to open|no such vector|Too (few|many) parameters")


class BenchError(RuntimeError):
    pass


class OperatingPointError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None

    def deck(self, name, params, initial, control):
        settings = {"band0": 0, "band1": 0, "band2": 0, "band3": 0, "sspd_en": 0, "fll_en": 0,
                    "tdref": REF_DELAY, "tsspd": SSPD_DELAY, "tfll": REF_DELAY + FLL_DELAY, "vctrl_force": 0.9, "trelease": RELEASE,
                    "rforce": 1e12, "switch_on": 100} | params
        lines = [f"* todsspll {name} at {self.corner}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {ROOT}/analog/pll_analog.spice",
                 *(f".param {key}={value:.12g}" for key, value in settings.items()),
                 f".include {ROOT}/benches/loop_top.sp",
                 ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
                 ".control", "set num_threads=1", "option klu", *control, "quit", ".endc", ".end"]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        text = log.read_text(errors="replace")
        if "operating point could not be simulated" in text:
            raise OperatingPointError(f"no operating point in {name}; see {log}")
        if done.returncode != 0 or (found := NGSPICE_ERROR.search(text)):
            where = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
            raise BenchError(f"ngspice failed in {name} ({where}); see {log}")
        return text

    def kick(self):
        return {"xpll.vco_p": self.vdd / 2 + 0.1, "xpll.vco_n": self.vdd / 2 - 0.1}


def mosfet_count(runner, top="pll_analog"):
    """MOSFETs under one instance of top, from the netlists that the deck includes."""
    text = Path(runner.netlist).read_text(errors="replace") + (ROOT / "analog/pll_analog.spice").read_text()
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


def nudged(run, vctrl):
    """run(vctrl), retried a millivolt or two away where ngspice finds no operating point.

    The operating point of the whole deck, with its latches and a kicked tank, converges only by source
    stepping, and at some VCTRL presets not at all. A millivolt moves the VCO by about 0.1 MHz.
    """
    for step in NUDGES:
        try:
            return run(vctrl + step), vctrl + step
        except OperatingPointError as error:
            print(f"loop_bench: {error} (VCTRL {vctrl + step:.4f} V)", file=sys.stderr)
            failure = error
    raise failure


def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def tran(stop, step=MAX_STEP):
    return f"tran {step:.3g} {stop:.6g} 0 {step:.3g}"


# ----------------------------------------------------------------------------
# Band probe
# ----------------------------------------------------------------------------

def probe(runner, name, points):
    """Free-running frequency at each (band, vctrl) point, with the pumps off and VCTRL forced."""
    control = []
    for index, (band, vctrl) in enumerate(points):
        for bit, level in band_bits(band).items():
            control.append(f"alter v{bit} dc = {level * runner.vdd:.6g}")
        control += [f"alter vforce dc = {vctrl:.6g}", tran(PROBE_STOP),
                    f"wrdata {name}_{index}.txt v(xpll.vco_p)-v(xpll.vco_n)", "destroy all"]
    runner.deck(name, {"rforce": 100, "switch_on": 1e12}, runner.kick(), control)
    found = []
    for index in range(len(points)):
        data = waveform.read_wrdata(runner.folder / f"{name}_{index}.txt", ["vdiff"])
        rising = waveform.within(waveform.crossings(data["time"], data["vdiff"], 0.0, "rise"), PROBE_FROM, PROBE_STOP)
        if rising.size < 10:
            raise BenchError(f"{name}: the VCO does not oscillate at band {points[index][0]}, VCTRL {points[index][1]} V")
        found.append(measure.frequency_from_crossings(rising))
    return found


def choose_band(runner):
    """Band nearest the target at mid VCTRL, from four spread probes, then VCTRL on its curve."""
    middle = 0.9
    codes = np.array([0, 5, 10, 15])
    spread = np.array(probe(runner, "probe_spread", [(code, middle) for code in codes]))
    if not np.all(np.diff(spread) < 0):
        raise BenchError(f"frequency does not fall with the band code ({spread / 1e9} GHz)")
    band = int(np.clip(np.rint(np.interp(F_TARGET, spread[::-1], codes[::-1])), 0, 15))
    volts = np.array([0.6, middle, 1.2])
    hertz = np.array(probe(runner, "probe_band", [(band, volt) for volt in volts]))
    for code, frequency in zip(codes, spread):
        print(f"f_band{code}_ghz = {frequency / 1e9:.5f}")
    for volt, frequency in zip(volts, hertz):
        print(f"f_preset_{volt * 1000:.0f}mv_ghz = {frequency / 1e9:.5f}")
    if not np.all(np.diff(hertz) > 0):
        raise BenchError(f"band {band}: frequency does not rise with VCTRL ({hertz / 1e9} GHz)")
    vctrl = float(np.interp(F_TARGET, hertz, volts, left=np.nan, right=np.nan))
    if not np.isfinite(vctrl):
        slope = (hertz[-1] - hertz[0]) / (volts[-1] - volts[0])
        vctrl = float(np.clip(middle + (F_TARGET - hertz[1]) / slope, 0.3, 1.5))
    slopes = np.diff(hertz) / np.diff(volts)
    kvco = float(slopes[0] if vctrl < middle else slopes[1])
    print(f"preset_band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    return band, vctrl, kvco


# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------

def free_run(runner, name, band, vctrl):
    """The pumps off and VCTRL held by the filter from its preset: frequency and edge timing.

    The reference starts after the VCO and the divider have started. The divider's state is then
    fixed before the first reference edge changes the simulator's time steps, so the closed-loop run
    finds the divider where this run found it.
    """
    control = [tran(PRESET_STOP),
               f"wrdata {name}.txt v(xpll.vco_p)-v(xpll.vco_n) v(xpll.strb) v(xpll.refp) v(xpll.div)"]
    runner.deck(name, band_bits(band) | {"vctrl_force": vctrl}, runner.kick(), control)
    data = waveform.read_wrdata(runner.folder / f"{name}.txt", ["vdiff", "strb", "refp", "div"])
    half = runner.vdd / 2
    window = (PRESET_FROM, PRESET_STOP)
    vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    holds = waveform.within(waveform.crossings(data["time"], data["strb"], half, "fall"), *window)
    refp = waveform.within(waveform.crossings(data["time"], data["refp"], half, "rise"), *window)
    div = waveform.within(waveform.crossings(data["time"], data["div"], half, "rise"), *window)
    if holds.size < 2 or refp.size < 2 or div.size < 2 or vco.size < 50:
        raise BenchError(f"{name}: strobe, REFP, DIV or VCO edges are missing")
    before = vco[np.searchsorted(vco, div) - 1]
    return {"frequency": measure.frequency_from_crossings(waveform.within(vco, *window)),
            "sampler": circular_mean(nearest(holds, vco), T_VCO),
            "helper": float(np.mean(nearest(refp, div))),
            "divider": float(np.mean(div - before))}


def circular_mean(values, period):
    """Mean of times that wrap with period, taken about the first of them."""
    reference = values[0]
    return float(reference + np.mean((values - reference + period / 2) % period - period / 2))


def nearest(edges, times):
    """For each edge, the signed time to the nearest of times."""
    index = np.clip(np.searchsorted(times, edges), 1, len(times) - 1)
    before, after = times[index - 1], times[index]
    return np.where(after - edges < edges - before, after, before) - edges


def preset(runner, band, vctrl, kvco, wanted_error):
    """VCTRL corrected by two free runs, and the reference delay that starts the sampler at wanted_error.

    The divider's edge follows a VCO zero crossing by its own delay, and the PFD compares it with REFP
    delayed by a replica of that path. Shifting the reference so that DIV - REFP equals that delay plus
    the wanted error puts the helper at its own lock point less the wanted error, whatever state the
    divider started in.
    """
    first, vctrl = nudged(lambda volts: free_run(runner, "preset_first", band, volts), vctrl)
    vctrl = float(np.clip(vctrl + (F_TARGET - first["frequency"]) / kvco, 0.3, 1.5))
    second, vctrl = nudged(lambda volts: free_run(runner, "preset", band, volts), vctrl)
    vctrl = float(np.clip(vctrl + (F_TARGET - second["frequency"]) / kvco, 0.3, 1.5))
    shift = second["helper"] - second["divider"] - wanted_error
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_free_error_ppm = {(second['frequency'] / F_TARGET - 1) * 1e6:.1f}")
    print(f"preset_divider_delay_ps = {second['divider'] * 1e12:.2f}")
    start = (second["sampler"] - shift + T_VCO / 2) % T_VCO - T_VCO / 2
    print(f"preset_sampler_error_ps = {start * 1e12:.2f}")
    return vctrl, shift


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(runner, mode, band, vctrl, kvco):
    settings = MODES[mode]
    vctrl, shift = preset(runner, band, vctrl, kvco, settings["start_error"])
    tdref = REF_DELAY + shift
    params = band_bits(band) | {"sspd_en": settings["sspd_en"], "fll_en": settings["fll_en"], "tdref": tdref,
                                "tfll": tdref + FLL_DELAY}
    vectors = ["vdiff", "vctrl", "upd", "dnd", "supply"]
    control = [tran(settings["stop"]), "rusage all",
               f"wrdata {mode}.txt v(xpll.vco_p)-v(xpll.vco_n) v(vctrl) v(xpll.upd) v(xpll.dnd) i(vdd)"]
    log, vctrl = nudged(lambda volts: runner.deck(mode, params | {"vctrl_force": volts}, runner.kick(), control), vctrl)
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    print(f"deck_mosfets = {mosfet_count(runner)}")
    print(f"deck_steps = {steps[1] if steps else 'nan'}")
    data = waveform.read_wrdata(runner.folder / f"{mode}.txt", vectors)

    count = int((settings["stop"] - tdref) / T_REF) - 1
    references = tdref + REF_EDGE / 2 + T_REF * np.arange(count)
    vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    offsets = measure.phase_offsets(vco, references)
    final = float(np.mean(offsets[-10:]))
    np.savetxt(runner.folder / f"{mode}_cycles.txt",
               np.column_stack([references, offsets, np.interp(references, data["time"], data["vctrl"])]),
               header="reference edge (s), offset to VCO zero crossing (s), VCTRL (V); written by loop_bench.py")

    start, stop = references[-41], references[-1]
    print(f"phase_start_ps = {(np.mean(offsets[1:4]) - final) * 1e12:.2f}")
    print(f"phase_final_ps = {final * 1e12:.2f}")
    unsettled = np.flatnonzero(np.abs(offsets - final) > 2e-12)
    if unsettled.size and unsettled[-1] + 1 >= offsets.size - 10:
        print("settle_ns = nan")
    else:
        print(f"settle_ns = {(references[unsettled[-1] + 1] - tdref if unsettled.size else 0.0) * 1e9:.1f}")
    print(f"vctrl_final_v = {np.mean(np.interp(references[-40:], data['time'], data['vctrl'])):.4f}")
    if mode == "loop":
        error = measure.freq_error_ppm(vco, references, ratio=RATIO, cycles=40)
        drift = measure.phase_drift_ps(vco, references, cycles=40, group=10)
        print(f"freq_error_signed_ppm = {error:.3f}")
        print(f"freq_error_ppm = {abs(error):.3f}")
        print(f"phase_drift_signed_ps = {drift:.3f}")
        print(f"phase_drift_ps = {abs(drift):.3f}")
        print(f"power_mw = {measure.mean_power_mw(data['time'], data['supply'], runner.vdd, start, stop):.3f}")
        half = runner.vdd / 2
        pulses = 0
        charge = 0.0
        for name in ("upd", "dnd"):
            rises = waveform.within(waveform.crossings(data["time"], data[name], half, "rise"), start, stop)
            falls = waveform.crossings(data["time"], data[name], half, "fall")
            pulses += rises.size
            for rise in rises:
                after = falls[falls > rise]
                charge += HELPER_AMPS * ((after[0] if after.size else stop) - rise)
        print(f"helper_pulses_lock = {pulses}")
        print(f"helper_charge_fc = {charge * 1e15:.3f}")
    else:
        inside = (data["time"] >= start) & (data["time"] <= stop)
        from_crossings = measure.ref_spur_dbc_from_crossings(waveform.within(vco, start, stop), F_REF)
        from_ripple = measure.ref_spur_dbc_from_ripple(data["time"][inside], data["vctrl"][inside], kvco, F_REF)
        print(f"spur_crossings_dbc = {from_crossings:.2f}")
        print(f"spur_ripple_dbc = {from_ripple:.2f}")
        print(f"ref_spur_dbc = {max(from_crossings, from_ripple):.2f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        raise BenchError(f"usage: loop_bench.py {'|'.join(MODES)}")
    sys.stdout.reconfigure(line_buffering=True)
    runner = Runner()
    band, vctrl, kvco = choose_band(runner)
    closed_loop(runner, argv[1], band, vctrl, kvco)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (BenchError, waveform.WaveformError, ValueError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        sys.exit(1)
