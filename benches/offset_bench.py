#!/usr/bin/env python3
# ============================================================================
# offset_bench.py  static phase error on the VCO core's tank drive
# ============================================================================

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import measure, waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Decks, VCTRL points and run lengths
# ----------------------------------------------------------------------------

VCO_TOP      = ROOT / "benches/offset_vco.sp"
DETECTOR_TOP = ROOT / "benches/offset.sp"
DUTY_TOP     = ROOT / "benches/offset_duty.sp"

F_TARGET     = 3.2e9
MAX_STEP     = 6e-12
POINTS       = {"mid": 0.9, "low": 0.4, "high": 1.4}
FIRST_STEP   = 5e-9
NEXT_STEP    = 3e-9
READ_SPAN    = 2e-9
LEAST_CYCLES = 4
STEADY       = 0.02

# The VCO run reads each point over the last READ_SPAN of its step. It starts
# with the tank at its settled means, within START_BAND, and against runs of
# 40 ns at each point (band 2, slow, nominal) it then read the amplitudes
# within 1.1 % and the means within 1.3 mV. A point whose amplitude changes by
# more than STEADY between the halves of its span has not started or
# settled, and fails.
START_BAND   = 0.015
VCO_RUNS     = 4

# ----------------------------------------------------------------------------
# Band choice and start
# ----------------------------------------------------------------------------

# The lock band is the one nearest F_TARGET at VCTRL 0.9 V, as the band
# search picks it. Each corner starts from the band and the tank means that
# its nominal run found, and a sample that lands more than half a band step
# away, or more than START_BAND from those means, runs again from what it
# read. The band step is taken as 1.03 % of the frequency, from the loop
# bench's band probe at tt (band 0 at 3.421 GHz, band 15 at 2.933 GHz,
# VCTRL 0.9 V), until two bands have been run. A corner not listed starts
# from band 7 and from MEAN_SHARE of VDD, the tank mean at tt.
FIRST_BAND   = {"tt": 6, "slow": 2, "fast": 11, "slow_cold": 3, "fast_hot_low": 9, "ss_passives_low": 10,
                "ff_passives_high": 3}
FIRST_MEANS  = {"tt": (1.037, 1.027), "slow": (1.028, 1.018), "fast": (1.065, 1.053),
                "slow_cold": (0.863, 0.854), "fast_hot_low": (1.057, 1.045), "ss_passives_low": (1.001, 0.990),
                "ff_passives_high": (1.083, 1.072)}
DEFAULT_BAND = 7
MEAN_SHARE   = 0.57
BAND_RATIO   = 0.0103

FIGURES = ("ib_gm_ua", "tank_gain_p", "tank_gain_n", "phase_error_ps", "pump_offset_ps",
           "phase_error_low_ps", "phase_error_mid_ps", "phase_error_high_ps",
           "turnoff_ps", "track_lag_ps", "hold_delay_ps")
NGSPICE_ERROR = re.compile(r"(?mi)^\s*(error|fatal)\b.*$|timestep too small|simulation\(s\) aborted|"
                           r"no such vector|measure .* failed|unable to open")


class BenchError(RuntimeError):
    pass


def progress(text):
    print(f"offset_bench: {text}", file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Runner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.spent = 0.0
        self.vco_runs = 0

    def run(self, name, top, params, control=()):
        lines = [f"* todsspll offset, {name} at {self.corner}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 *(f".param {key} = {value:.9g}" for key, value in params.items()),
                 f".include {top}"]
        if control:
            lines += [".control", "set num_threads=1", *control, ".endc"]
        lines.append(".end")
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        log = self.folder / f"{name}.log"
        log.write_text(done.stdout)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = used.ru_utime + used.ru_stime
        progress(f"{name}: {spent - self.spent:.1f} s of ngspice CPU time")
        self.spent = spent
        if done.returncode != 0 or (found := NGSPICE_ERROR.search(done.stdout)):
            where = f"exit code {done.returncode}" if done.returncode != 0 else found.group(0).strip()
            raise BenchError(f"ngspice failed in {name} ({where}); see {log}")
        return done.stdout


def printed(text, name):
    """Every value that a deck echoed under name, in order."""
    return [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)\s*$", text)]


def single(text, name, deck):
    values = printed(text, name)
    if len(values) != 1:
        raise BenchError(f"the {deck} run printed {len(values)} values of {name}, not one; see {deck}.log")
    return values[0]


# ----------------------------------------------------------------------------
# VCO core
# ----------------------------------------------------------------------------

def step_ends():
    return FIRST_STEP + NEXT_STEP * np.arange(len(POINTS))


def tank_points(data, ends, name):
    """Means, amplitudes and frequency of each tank node over the last READ_SPAN of each VCTRL step."""
    rising = waveform.crossings(data["time"], data["vco_p"] - data["vco_n"], 0.0, "rise")
    found = {}
    for (key, volts), stop in zip(POINTS.items(), ends):
        edges = waveform.within(rising, stop - READ_SPAN, stop)
        if edges.size < LEAST_CYCLES + 1:
            raise BenchError(f"{name}: {edges.size} VCO periods at VCTRL {volts} V, the tank does not oscillate")
        time = data["time"]
        span = (time >= edges[0]) & (time <= edges[-1])
        middle = edges[edges.size // 2]
        point = {"freq": measure.frequency_from_crossings(edges)}
        for side in ("p", "n"):
            wave = data[f"vco_{side}"]
            point[f"cm_{side}"] = measure.window_mean(time, wave, edges[0], edges[-1])
            point[f"amp_{side}"] = (wave[span].max() - wave[span].min()) / 2
            first, second = [np.ptp(wave[span & part]) / 2 for part in (time < middle, time >= middle)]
            if abs(second / first - 1) > STEADY:
                raise BenchError(f"{name}: the amplitude of vco_{side} moves from {first:.4f} to {second:.4f} V "
                                 f"within the span read at VCTRL {volts} V")
        found[key] = point
    return found


def vco_run(runner, band, means):
    ends = step_ends()
    params = {"band": band, "step1": ends[0], "step2": ends[1], "kick_p": means[0], "kick_n": means[1]}
    params |= {f"point{index}": volts for index, volts in enumerate(POINTS.values())}
    runner.vco_runs += 1
    name = f"vco{runner.vco_runs}_band{band}"
    runner.run(name, VCO_TOP, params,
               [f"tran {MAX_STEP:.3g} {ends[-1]:.6g} 0 {MAX_STEP:.3g}", f"wrdata {name}.txt v(vco_p) v(vco_n)"])
    data = waveform.read_wrdata(runner.folder / f"{name}.txt", ["vco_p", "vco_n"])
    return tank_points(data, ends, name)


def lock_band(band, means, run):
    """The band nearest F_TARGET at VCTRL 0.9 V and its readings, with run(band, means) giving them.

    Each run starts from the means that the last one read, and the figures
    come from a run that started within START_BAND of what it read.
    """
    tried, missed = {}, {}
    ratio = BAND_RATIO
    for _ in range(VCO_RUNS):
        tried[band] = run(band, means)
        read = (tried[band]["mid"]["cm_p"], tried[band]["mid"]["cm_n"])
        missed[band] = max(abs(start - found) for start, found in zip(means, read))
        means = read
        codes = sorted(tried)
        if len(codes) > 1:
            lowest, highest = codes[0], codes[-1]
            ratio = math.log(tried[lowest]["mid"]["freq"] / tried[highest]["mid"]["freq"]) / (highest - lowest)
            if ratio <= 0:
                raise BenchError(f"the VCO frequency does not fall with the band code ({lowest}, {highest})")
        distance = math.log(tried[band]["mid"]["freq"] / F_TARGET) / ratio
        following = min(15, max(0, band + round(distance)))
        if abs(distance) > 0.5 and following not in tried:
            band = following
        elif missed[band] <= START_BAND:
            break

    nearest = min(tried, key=lambda code: abs(math.log(tried[code]["mid"]["freq"] / F_TARGET)))
    frequency = tried[nearest]["mid"]["freq"]
    if abs(math.log(frequency / F_TARGET)) > ratio:
        raise BenchError(f"band {nearest} runs at {frequency / 1e9:.4f} GHz at VCTRL 0.9 V, more than a band step "
                         f"({ratio * 100:.2f} %) from {F_TARGET / 1e9} GHz")
    if missed[nearest] > START_BAND:
        raise BenchError(f"band {nearest} started {missed[nearest] * 1e3:.1f} mV from its tank means "
                         f"after {VCO_RUNS} VCO runs")
    return nearest, tried[nearest]


# ----------------------------------------------------------------------------
# Sample
# ----------------------------------------------------------------------------

def main():
    runner = Runner()

    means = FIRST_MEANS.get(runner.corner, (MEAN_SHARE * runner.vdd,) * 2)
    band, tank = lock_band(FIRST_BAND.get(runner.corner, DEFAULT_BAND), means,
                           lambda code, start: vco_run(runner, code, start))
    print(f"vco_band = {band}")
    params = {}
    for key, point in tank.items():
        for side in ("p", "n"):
            params[f"amp_{side}_{key}"] = point[f"amp_{side}"]
            params[f"cm_{side}_{key}"] = point[f"cm_{side}"]
            print(f"tank_amp_{side}_{key}_v = {point[f'amp_{side}']:.4f}")
            print(f"tank_cm_{side}_{key}_v = {point[f'cm_{side}']:.4f}")
        print(f"vco_{key}_ghz = {point['freq'] / 1e9:.5f}")

    text = runner.run("detector", DETECTOR_TOP, params)
    for name in FIGURES:
        values = printed(text, name)
        if not values:
            raise BenchError(f"the detector run printed no {name}; see detector.log")
        for value in values:
            print(f"{name} = {value:.6g}")
    hold_delay = single(text, "hold_delay_ps", "detector")

    # The duty figures are the detector's delay at 50 % moved by the shift of
    # REFB's rising edge that the duty deck finds.
    text = runner.run("duty", DUTY_TOP, {})
    for duty in (40, 50, 60):
        print(f"duty_gap_{duty}_mv = {single(text, f'duty_gap_{duty}_mv', 'duty'):.2f}")
    for duty in (40, 60):
        shift = single(text, f"duty_shift_{duty}_ps", "duty")
        print(f"duty_shift_{duty}_ps = {shift:.3f}")
        print(f"hold_delay_duty{duty}_ps = {hold_delay + shift:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"offset_bench: {error}", file=sys.stderr)
        sys.exit(1)
