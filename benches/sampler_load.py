#!/usr/bin/env python3
# ============================================================================
# sampler_load.py  reference spur of the sampler's tank load
# ============================================================================

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench as bench  # noqa: E402
from measure import measure, waveform  # noqa: E402

# ----------------------------------------------------------------------------
# Circuit and run lengths
# ----------------------------------------------------------------------------

TOP          = ROOT / "benches/sampler_load_top.sp"
FORCE        = {"rforce": 100, "switch_on": 1e12}
CYCLES       = 10
CHECKS       = 2
CHECK_CYCLES = 3
CHECK_AT     = 35e-9
HOLD_BAND    = 5e-12
VECTORS      = {"vdiff": bench.VECTORS["vdiff"], "strb": bench.VECTORS["strb"]}
SAVES        = ".save v(xpll.vco_p) v(xpll.vco_n) v(xpll.strb)"


# ----------------------------------------------------------------------------
# Preset
# ----------------------------------------------------------------------------

def preset(runner, band, vctrl, kvco):
    """The settled start, VCTRL corrected by the first free run, and the reference shift that holds at
    that run's zero crossing.

    These are the loop bench's first preset steps. Its second free run is left out, because the
    measured run corrects VCTRL and the hold itself before its cycles.
    """
    first, first_vctrl = bench.nudged(runner, lambda volts: bench.free_run(
        runner, "preset_first", band, volts, runner.kick(), stop=bench.SETTLE_STOP), vctrl)
    initial = bench.settled_start(runner, band, first_vctrl, first)
    vctrl = float(np.clip(first_vctrl + (bench.F_TARGET - first["frequency"]) / kvco, 0.3, 1.5))
    helper_shift = first["helper"] - first["divider"] - first["ahead"]
    shift = helper_shift + bench.wrap(first["sampler"] - first["ahead"] - helper_shift)
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"preset_first_error_ppm = {(first['frequency'] / bench.F_TARGET - 1) * 1e6:.1f}")
    print(f"preset_drift_ppm = {first['drift'] * 1e6:.1f}")
    return vctrl, shift, initial


# ----------------------------------------------------------------------------
# Measured run
# ----------------------------------------------------------------------------

def pulse_with_delay(session, delay):
    """The reference pulse's parameters as ngspice holds them, with a new delay."""
    text = session.command("print @vref[pulse]")
    found = re.search(r"@vref\[pulse\]\s*=\s*\(([^)]*)\)", text)
    values = [float(word) for word in found[1].split()] if found else []
    if len(values) != 7:
        raise bench.BenchError(f"sampler_load: the reference pulse reads {values}; see {session.log_path}")
    values[2] = delay
    return "[ " + " ".join(f"{value:.12g}" for value in values) + " ]"


def check_pause(tdref, after):
    """Pause in the low half of REF_IN that ends CHECK_CYCLES whole reference cycles, the first of
    which starts at the first edge after after."""
    return bench.edge_after(tdref, after) + (CHECK_CYCLES + 1) * bench.T_REF - bench.T_REF / 4


def correction_gain(kvco, earlier, check):
    """VCO gain (Hz/V) for a VCTRL correction: the secant through the earlier check and this one,
    each a (VCTRL, relative frequency error) pair, where VCTRL moved by over half a millivolt and the
    secant lies within half of kvco, and kvco otherwise."""
    if earlier is None or abs(check[0] - earlier[0]) <= 0.5e-3:
        return kvco
    secant = (check[1] - earlier[1]) * bench.F_TARGET / (check[0] - earlier[0])
    return secant if 0.5 < secant / kvco < 1.5 else kvco


def measured_run(runner, band, vctrl, kvco, shift, initial):
    """The open-loop run from the settled start, with VCTRL and the hold corrected CHECKS times.

    The first free run samples the tank at another phase and before the VCO's slow nodes have
    settled, and the sampler's pull on the VCO depends on that phase, so VCTRL and the hold start
    off by up to about 100 ppm and some ps. The run pauses in a low half of REF_IN after
    CHECK_CYCLES reference cycles, corrects VCTRL from their frequency, and moves the later
    reference edges by the last hold's distance from its zero crossing. Moving them there leaves
    the reference waveform continuous. The next check starts one reference period after the pause,
    the second correction takes its gain from the two checks, and the measured cycles start one
    reference period after the last pause.
    """
    tdref = bench.REF_DELAY + shift
    pause = check_pause(tdref, CHECK_AT - (CHECK_CYCLES + 1) * bench.T_REF)
    longest = pause + (CHECKS * (CHECK_CYCLES + 2) + CYCLES + 2) * bench.T_REF
    params = bench.band_bits(band) | {"vctrl_force": vctrl, "tdref": tdref}
    write = "wrdata sampler_load.txt " + " ".join(VECTORS.values())
    session = bench.Session(runner, "sampler_load", params, initial, SAVES)
    try:
        session.command(f"stop when time > {pause:.12g}", bench.tran(longest))
        earlier = None
        for check in range(CHECKS):
            session.command(write)
            data = waveform.read_wrdata(runner.folder / "sampler_load.txt", list(VECTORS))
            vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
            holds = waveform.crossings(data["time"], data["strb"], runner.vdd / 2, "fall")
            before = bench.edge_after(tdref, pause - bench.T_REF) - bench.T_REF * np.arange(CHECK_CYCLES, -1, -1)
            error = measure.freq_error_ppm(vco, before, ratio=bench.RATIO, cycles=CHECK_CYCLES) * 1e-6
            late = float(measure.phase_offsets(vco, holds[-1:])[0])
            gain = correction_gain(kvco, earlier, (vctrl, error))
            earlier = (vctrl, error)
            vctrl -= error * bench.F_TARGET / gain
            tdref += late
            print(f"check_{check}_error_ppm = {error * 1e6:.1f}")
            print(f"check_{check}_hold_ps = {late * 1e12:.2f}")
            print(f"check_{check}_gain_mhz_per_v = {gain / 1e6:.2f}")
            session.command(f"alter vforce dc = {vctrl:.6g}",
                            f"alter @vref[pulse] = {pulse_with_delay(session, tdref)}", "delete all")
            if check < CHECKS - 1:
                pause = check_pause(tdref, pause + bench.T_REF)
                session.command(f"stop when time > {pause:.12g}", "resume")

        first_edge = bench.edge_after(tdref, pause + bench.T_REF)
        stop = first_edge + CYCLES * bench.T_REF + 2 * bench.T_VCO
        session.command(f"stop when time > {stop:.12g}", "resume")
        session.command(write)
        data = waveform.read_wrdata(runner.folder / "sampler_load.txt", list(VECTORS))
        log = session.command("rusage all")
    finally:
        session.close()
    if data["time"][-1] < stop:
        raise bench.BenchError(f"sampler_load: the transient stopped at {data['time'][-1] * 1e9:.1f} ns")
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", log)
    if not steps:
        raise bench.BenchError("sampler_load: ngspice reported no accepted time points")
    print(f"deck_steps = {steps[1]}")
    print(f"deck_ns = {data['time'][-1] * 1e9:.1f}")
    return data, first_edge, vctrl


def figures(runner, data, first_edge):
    """Hold placement, frequency and spur over the CYCLES after first_edge."""
    references = first_edge + bench.T_REF * np.arange(CYCLES + 1)
    vco = waveform.crossings(data["time"], data["vdiff"], 0.0, "rise")
    holds = waveform.within(waveform.crossings(data["time"], data["strb"], runner.vdd / 2, "fall"),
                            references[0], references[-1])
    if holds.size < CYCLES:
        raise bench.BenchError(f"sampler_load: {holds.size} strobe holds in {CYCLES} reference cycles")
    offsets = np.unwrap(measure.phase_offsets(vco, holds), period=bench.T_VCO)
    print(f"hold_error_ps = {bench.circular_mean(offsets, bench.T_VCO) * 1e12:.2f}")
    print(f"hold_slide_ps = {(offsets[-1] - offsets[0]) * 1e12:.2f}")
    print(f"free_error_ppm = {measure.freq_error_ppm(vco, references, ratio=bench.RATIO, cycles=CYCLES):.1f}")

    # A hold that slides away from the zero crossing loads the tank at
    # another phase than in lock, so such a run gives no spur figure.
    worst = float(np.max(np.abs(offsets)))
    if worst > HOLD_BAND:
        bench.progress(f"no spur figure: a hold lies {worst * 1e12:.1f} ps from the VCO's zero crossing, "
                       f"more than {HOLD_BAND * 1e12:.0f} ps")
        return
    print(f"spur_dbc = {measure.ref_spur_dbc_last_cycles(vco, references, CYCLES):.2f}")


def main(argv):
    if len(argv) != 1:
        raise bench.BenchError("usage: sampler_load.py, run through signoff")
    sys.stdout.reconfigure(line_buffering=True)
    runner = bench.Runner(top=TOP, circuit=(), settings=FORCE)
    bench.progress(f"band probe at {runner.corner}")
    band, vctrl, kvco, _ = bench.choose_band(runner)
    bench.progress(f"presets at {runner.corner}: settling run")
    vctrl, shift, initial = preset(runner, band, vctrl, kvco)
    bench.progress(f"measured run at {runner.corner}")
    data, first_edge, vctrl = bench.nudged(runner, lambda volts: measured_run(runner, band, volts, kvco, shift, initial),
                                           vctrl)[0]
    print(f"deck_mosfets = {bench.mosfet_count(runner, 'pll_open_loop')}")
    print(f"vctrl_v = {vctrl:.4f}")
    figures(runner, data, first_edge)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.progress(f"ngspice CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (bench.BenchError, waveform.WaveformError, ValueError) as error:
        print(f"sampler_load: {error}", file=sys.stderr)
        sys.exit(1)
