# Loop model

## 1. Design

The loop model (`model/`) is a sampled loop clocked at the reference. Each
step advances one reference period. The VCO's lag behind ratio periods per
reference period is kept in VCO cycles and is never wrapped, so the one state
gives both the sampler's error (wrapped to one VCO period) and the helper's
error (seen through the divider as a count of 16). The pump charges are
impulses at the hold instant, and the R-C1 || C2 filter is then solved
exactly over the period. The VCO phase over the period is integrated from the
band table at four Gauss points of the filter's exponential.

Three effects measured on the schematic slow the loop beyond the plain
sampled loop, and the model carries each of them. The sampler's switching
pulls the tank by an amount that depends on where it samples, a fraction φ of
K_vco follows VCTRL through a first-order lag (the varactor's channels), and
the gm pump's mirrors carry a share μ of the previous period's held voltage
into this period's charge.

The equations of one step are listed below. Here θ is the lag in VCO cycles
(θ' the previous period's), h the helper's error as the PFD sees it, V1 and
V2 the voltages on C1 and on C2 (VCTRL), V3 the lagged copy of VCTRL, p the
pull in fractional frequency per second of lag, and F the band table.

| Block | Equation |
|---|---|
| Sampler and gm pump | Q_s = q_max tanh(gm τ u / q_max), with u = (1 - μ) A sin(2πθ) + μ A sin(2πθ'), when SSPD_EN is high |
| Helper PFD | h = θ / f_vco + o, less one reference period for each period the PFD has lost |
| Helper pump | w = |h| - D when that is at least c_up or c_dn, the narrowest pulse that moves charge, else zero; Q_h = I_up (w - L_up) or -I_dn (w - L_dn), never of the wrong sign, when FLL_EN is high |
| Helper flag | set when h > D + m_up or h < -(D + m_dn) |
| Filter | V2 += (Q_s + Q_h) / C2, clipped to the rails, then V1 and V2 relax with τ_f = R C1 C2 / (C1 + C2) |
| VCO | θ += N - (1 + p sin(2πθ) / (2π N f_ref)) ∫ [(1 - φ) F(band, V2(t)) + φ F(band, V3(t))] dt over the period |
| Varactor's lag | dV3/dt = (V2 - V3) / τ_v |
| Preset | V1 = V2 = VMID while VCTRL_PRESET is high |

The pull is measured as a slope about the lock point, and the model carries
it as a sine of the lag, which has that slope there and stays bounded over a
VCO period. Its value at the lock point is part of the settled frequency that
the band table is pinned to.

HELPER_FLAG is set whether or not FLL_EN is high, because the PFD runs in
either case. It is set from copies of the helper pump's input chains, so it
trips past the dead zone by the margins m_up and m_dn, at or just past the
pump's first charge. The pump's chains swallow the narrowest UPD and DND
pulses, so a pulse moves charge only once it is c_up or c_dn wide. The model
bench measures m and c on a fixture of its own. L_up and L_dn are the
widths that the helper pump loses while its switch turns on. The lag θ is
counted from the pump's zero charge point, so o is the helper's error there. The band table is fitted in tank
capacitance, 1/f² = a0 + a1 band + a2 band² + g(VCTRL), with g a natural
cubic spline through the measured VCTRL levels, straight beyond them and
shared by every band. The model bench then pins the table to a settled run of
the preset band: g is scaled about the lock point to that run's slope, and
every band is moved so that the preset band meets the target there.

The sequencer (`model/sequencer.py`) follows pll_ctrl from FLL_EN onwards at
the logic clock: the sticky flag with FLAG_CLR, the two-stage synchroniser,
the windows and their verdicts, handover, LOCKED, CLK_READY with its drop on
the synchronised flag, loss of lock, and the acquisition timer, restarted on
each entry into ACQUIRE as in the RTL. At the first expiry of that timer it
hands over, at the next it repeats the band search (VCTRL at VMID for four
count windows, back to the same band), and at the last it fails with
CAL_FAIL. It takes the trim as done. It reads
its constants from the RTL package `logic/pll_ctrl_pkg.sv`, so the model and
the RTL share one source. `model/linear.py` gives the linearised loop at
the sampler as a frequency response for the crossover and margin, and in the
model's own sampled form for the tests. In the response the pump's memory is
a share μ delayed by one reference period, the varactor's lagging part a
first-order lag, and the pull a path from the lag to the VCO's frequency
beside the pump and filter, so the loop gain is
(K_d M(s) Z(s) K_v(s) + p) / s.

## 2. Interface

The classes and functions below are used by the logic's cocotb bench and by
the loop bench.

| Name | Use |
|---|---|
| `params.nominal()` | typical-corner parameters typed in from the design's first-cut targets |
| `params.typical()` | the design's gains at tt, typed in from the model bench's printed figures of a sign-off run; the logic bench's loop |
| `params.rtl_constants(path)` | every `localparam int` of the package; a garbled line or a missing name is an error |
| `loop.Loop(params, band, vctrl, phase_s, f_ref)` | the loop, started at a VCTRL (VMID by default) and a lag in seconds |
| `Loop.step(band, fll_en, sspd_en, vctrl_preset)` | one reference period, returning a `Cycle` |
| `Loop.kick(phase_s)` | a phase step (a cycle slip is `kick(T_vco)`) |
| `sequencer.lock_run(params, constants, ...)` | one acquisition with the sequencer's windows |
| `sequences.run_sequences(params, constants, band)` | the handovers, the starts parked where the flag trips ahead of the pump, and the one-period slips each way at eight delays into a lock window, judged on the sequencer's LOCKED, CLK_READY, SLIP and CAL_FAIL |
| `sequences.summary(handovers, slips, constants)` | the bench's lines: each failed sequence, then failed_sequences, the parked and forced-handover counts, the latest lock and the slip figures |
| `compare.compare(params, band, path)` | model_error_pct against a loop bench trajectory file |
| `benches/loop_model.lock_model_error(path, band)` | the loop bench's comparison in lock: the model bench's set at the corner, measured by its own fixtures in the same run with the loop's band as the lock band, then model_error_pct and the figures behind it; only the step's start comes from the transistor run |
| `benches/loop_model.model_error(path, band, start_offset_hz)` | the same against the closed loop's own phase step; the model starts start_offset_hz (0 by default) from the target |

A `Cycle` holds `time_s`, `f_vco_hz` (mean over the period), `phase_error_s`
(VCO zero crossing after the hold instant, wrapped to ±T_vco/2),
`helper_error_s`, `helper_pulse` (UPD or DND left the PFD), `helper_flag`
(HELPER_FLAG set, by a pulse or a runt), `vctrl_v` (at the reference edge) and the two
pump charges.

## 3. Model bench

`benches/model_bench.py` measures every gain at the corner through the
corner's header and netlist, each group of figures on the smallest deck that
holds its blocks, and then runs the model. The runs and what each gives are
listed below.

| Run | Circuit | Gives |
|---|---|---|
| VCO | vco_loaded with the loop filter on VCTRL (`benches/model_vco.sp`), band 7 at 0.9 V and then 0.4, 0.65, 1.15 and 1.4 V for 9 ns each; bands 0, 3, 11 and 15 at VMID | the band table |
| Lock | the same deck on the preset band alone, VCTRL 50 mV under the table's lock point for 100 ns and 50 mV over it for 60 ns | the settled K_vco and lock VCTRL that pin the table, the slope just after the step, and the lagging share φ of K_vco with its time constant τ_v |
| Helper | helper_edges, pfd_dz, bias and helper_cp at 0.4, 0.9 and 1.4 V under UPD and DND pulses of 0.7 and 1.7 ns; loop_filter under a 50 µA step (`benches/model_helper.sp`) | I_up and I_dn, the lost widths, R, C1 and C2 |
| Sweep | pll_analog, band 7 at VMID, SSPD_EN high, the reference period set so that the sampler's phase slides by 50 ps a period from 250 ps before DIV (`benches/model_blocks.sp`) | A and the sampler's zero, the held common mode, D, o and the least pulses |
| Pump | ref_buf, pulser, sspd, gm_pump, bias and pfd_dz, the tank held still at the held common mode ±0.02 to ±0.4 V and last at ±A (at least ±1 V), each level for two reference periods, with the pump's output at the two of 0.4, 0.9 and 1.4 V either side of the lock VCTRL in turn (`benches/model_pump.sp`) | gm τ, q_max, the pump's zero and its memory μ at each VCTRL level |
| Pull | pll_analog in the preset band, VCTRL forced at the lock VCTRL, SSPD_EN and FLL_EN low; the VCO alone for 30 ns, then the reference with the hold 22.5 ps before the detector's zero for two periods, 22.5 ps after it for two and before it again for two (`benches/model_blocks.sp`) | the sampler's pull p |
| Flag | helper_edges and pfd_dz with helper_cp as its load, one pair of edges every 4 ns spaced by a helper error of 40 to 160 ps in 5 ps steps and 200 to 300 ps, each way, FLAG_CLR high between pairs | the flag's trip point and the first pulse on UPD and DND each way, and the margins m_up and m_dn |

The lock run is read over the last 25 ns of each level, about 80 VCO periods.
It starts again about its own lock point when the table's lies more than
50 mV from the settled one. The varactor's channels and their bias settle
with a time constant of about 10 ns after a VCTRL step, so the slope read
1 to 4 ns after the step (printed as kvco_lock_early_mhz_per_v) is about 0.82
to 0.85 of the settled one.

The lagging share and its time constant are fitted to the lock run's step.
Each VCO cycle's frequency, from 25 ns before the step to the end, is taken as
f0 + K ((1 - φ) v + φ w), where v is the cycle's mean VCTRL and w its
first-order lag, and τ_v is searched from 1 to 60 ns.

The pump's memory comes from the first period of each level of the pump run,
which the previous level's held voltage still reaches. Its charge less the
second period's, over the pump's gain times the step in held voltage, is μ,
fitted over the steps between levels within ±0.45 V, where the pump is linear.

The pull run stops at 30 ns with the reference idle, reads the VCO's phase
and frequency, and starts the reference so that the first hold of the second
block lags the VCO by the detector's zero plus 22.5 ps. The reference then
moves by 45 ps between blocks, each move made while it is low. The first hold
after the start comes early, because the first edge rises from the idle
level, so that period is not read. Each period's frequency, from its hold to
the next, is fitted as a straight line in time plus p times the period's lag,
so the VCO's own settling from its cold start drops out. The run needs
ngspice in pipe mode, where a transient can be paused, altered and resumed.

Every transient follows a reset, because the first transient after the
operating point starts the divider in another state. The reference idles at
its mean level until it starts, so ref_buf's AC coupling does not move the
strobe during the sweep.

The helper's dead zone D and its offset are found from the sweep by the zero
of a line fitted to the UPD and DND widths (`measure.deadzone.dead_zone`), at
the top level with its real loads, and the model's o adds the lag of the
pump's zero. This D is the PFD's, and the flag fixture's c carries the model
out to the pump's charge window. The dz bench's D is the half-width of that
window itself. The pump's
charge per period is the charge into the VCTRL force plus what C1 and C2
gain, taken between VCO crossings a whole number of periods apart so that
the varactor's current at the VCO frequency cancels. That charge is printed
but not fitted, because in the sweep each pump pulse still carries the
previous period's held voltage: the pump's mirrors settle over about a
nanosecond and the pulse starts 0.15 ns after the hold. The pump run holds
each level for two periods and reads the second, at the common mode that the
sweep's held nodes show near the sampler's zero, and its charge is fitted as
q0 + q_max tanh(g (v - v1) / q_max). The offset q0 is the pump's zero-input
current, which leaves the two limits unequal near the window's ends; the
printed gain gm τ is the slope where the charge crosses zero, at v0. The
gain, limit and zero at the three VCTRL levels are interpolated at the lock
VCTRL. The detector's zero lag is where the
sampler's fitted sine meets v0 on the slope along which a late VCO raises
VCTRL. The helper currents and lost widths are interpolated at the
preset band's lock VCTRL; a lost width is the short pulse's width less its
charge over the current.

The loop bench's comparison builds the model bench's own set at the corner
in its own run, through the same code, with the transistor loop's band as the
lock band. It leaves out only what the set does not hold, the flag run and
the VCO's power. In lock the model starts at its own lock point with only its
phase off by the transistor step's first deviation, and the pump's memory
holds the lock point's held voltage. Against the closed loop's phase step the
model starts with V1 and V2 at the VCTRL where it runs on the target, because
the loop bench presets VCTRL so that the free VCO does, and one VCTRL sample
of the trajectory carries the varactor's ripple at the VCO frequency (25 mV
peak to peak at tt).

Lock time is the worst case of a sweep from the preset band (the band nearest
3.2 GHz at VMID) with VCTRL at VMID. The VCO starts off the target at VMID by
0, ±5, ±10 MHz and so on, out to half the wider band step beside the preset
band plus one count of the band search (6.25 MHz), and never less than
±20 MHz. It starts at lags of eight points across one VCO period and fifteen
across one reference period, because the divider's state at FLL_EN is
arbitrary. Each case runs 1500 reference periods (7.5 µs), and a
case that never locks counts as 7.5 µs. Lock time runs from FLL_EN to the
later of LOCKED and the sampler's error staying within 2 ps of its final value.

The flag run gives, on each side, the least error that sets HELPER_FLAG, the
least that puts a pulse on UPD or DND at half swing and the least at which
the pump moves over 2 fC, and fits the fixture's own dead-zone edge from its
pulse widths. The margins m are the trip points less that edge, and c the
first charge less that edge, where that is wider than the sweep's least
pulse. The model adds both to the sweep's dead zone, which is measured on the
real drive. In that run the pump
is only the PFD's load and takes an ideal unit current. The loop bench's
comparison needs no flag, because the flag does not move the loop.

The bench then runs the sequences that depend on the gains on the model's
sequencer, which reads the RTL's constants. The handovers start in the preset
band with the helper's error at FLL_EN at -0.95, -0.5, 0, 0.5 and 0.95 D,
once with VCTRL at VMID and once on frequency at the lock VCTRL. Where the
flag trips ahead of the first charge on a side (a margin m below c), one
more start sits on frequency with the helper's error halfway between D + m
and D + c, where the flag is set and no charge moves. Each
sequence runs until LOCKED or CAL_FAIL, for as long as the sequencer's whole
bound (two acquisitions of two ACQUIRE_LIMIT_CYCLES each and a search between),
and must reach LOCKED without CAL_FAIL and see no flagged window in the 1 µs
after it. CAL_FAIL counts as a failed sequence, because the reference is inside
the bands. parked_starts counts the parked starts, forced_handovers the
sequences that handed over only at the first expiry, and sequence_lock_us_max
is the latest LOCKED among them, which a forced handover puts past 20 µs.
The slips start from a run held LOCKED with CLK_READY high, and delay or
advance the VCO by one period 0, 2, 4 and so on to 14 logic cycles after a
lock window opens. Each must keep LOCKED for 24 windows, drop CLK_READY, set
SLIP, and hold CLK_READY high over the last four windows. The flagged windows
are counted on a twin run whose sequencer never declares a loss of lock, so
slip_flagged_windows_max, the longest run of them after any slip, is the
loop's own figure and must stay below LOSS_FLAGGED_WINDOWS.
slip_first_burst_periods_max is the longest first burst of the helper, and
slip_peak_error_ps the sampler's largest error past its old lock point after
that burst.

## 4. Results

The figures below come from the model bench at each corner and at slow and
-40 °C, one `signoff sim` run each (runs i27/model_tt, i27/model_slow,
i27/model_fast and i27/model_cold of the work on the helper's charge window,
with the gm pump's +-120 uA legs and 33 kOhm resistor). The gains are measured on the
schematic, and the crossover, margin, lock time and sequences are the
model's, with the sampler's pull, the varactor's lag and the pump's memory.

| Figure | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| preset band | 6 | 2 | 11 | 3 |
| lock VCTRL (V) | 0.910 | 0.948 | 0.933 | 0.794 |
| K_vco at the settled lock point (MHz/V) | 118.4 | 129.8 | 104.0 | 144.5 |
| varactor's lagging share, time constant (ns) | 0.24, 7.9 | 0.21, 10.4 | 0.27, 5.8 | 0.22, 10.7 |
| held amplitude A (V) | 1.662 | 1.314 | 1.880 | 1.190 |
| pump charge limit (fC) | 237.0 | 195.6 | 76.4 | 95.0 |
| pump memory | 0.48 | 0.29 | 0.53 | 0.43 |
| detector gain (fC/rad) | 44.9 | 41.2 | 42.8 | 39.1 |
| sampler's pull (ppm/ps) | +0.05 | -3.24 | +1.58 | -1.67 |
| D (ps) | 10.6 | 16.6 | 10.3 | 17.6 |
| o at the pump's zero (ps) | 8.3 | 8.1 | -20.1 | 4.0 |
| c_up, c_dn (ps) | 78.2, 75.6 | 91.4, 84.7 | 65.6, 64.0 | 87.5, 85.3 |
| flag gap to the pump's first charge (ps) | -2.5 | -2.5 | 0 | 0 |
| crossover, without pull, lag and memory (MHz) | 4.02 | 4.58 | 3.07 | 4.51 |
| crossover (MHz) | 3.99 | 4.16 | 3.23 | 4.25 |
| phase margin, without pull, lag and memory (deg) | 61.3 | 60.0 | 56.3 | 60.7 |
| phase margin (deg) | 55.2 | 51.4 | 54.8 | 52.2 |
| starts not locked in 7.5 us | 0 | 0 | 0 | 0 |
| lock_time_us | 2.27 | 2.75 | 2.27 | 2.92 |
| failed sequences of 26 | 0 | 0 | 0 | 0 |
| flagged windows after a slip, most | 2 | 2 | 2 | 2 |

The pull, the lag and the memory cost 6 to 9 degrees of margin at tt, slow
and slow and -40 °C. At fast the pull is positive and raises the crossover.
Every start locks at every corner, and the lock time meets its 3 us row at
slow and -40 °C too.

The loop bench compares the model with ten transistor cycles after a 15 ps
reference step in lock, on the model bench's own set at the corner. On the
present pump the model missed by 2.4, 25.4 and 13.1 % of the step at tt,
slow and fast in the CI run of the work on the acquisition, and by 3.6, 25.3
and 9.0 % on the +-160 uA pump with the 25 kOhm resistor (runs lead/loop_*). The transistor loop at slow still corrects less of the step
in ten cycles than the model does.

## 5. Limits of the model

- In the model bench the sampler is measured in band 7 at VMID, while the
  loop locks at the preset band's own VCTRL.
- The band table is fitted from five bands read within 20 ns of their start.
  Its curve is trusted only for its shape away from the lock point, where
  the settled lock run pins it.
- The pull is measured about the lock point only, over ±22.5 ps, and carried
  as a sine of the lag. The transistor pull flattens past about 15 ps at fast
  (note on the cause of the model's miss), so the model's pull is too strong
  far from lock, where the helper acts.
- The pull run starts the VCO cold and reads it from 35 to 65 ns, while its
  AC-coupled nodes still settle and its frequency still drifts by some
  hundreds of ppm. The drift is taken out as a straight line in time, and
  the lag moves by a few ps a period over the read.
- The varactor's lag is one time constant fitted to one 100 mV step. The
  pump's memory is one share of the previous period's held voltage, fitted
  where the pump is linear.
- The helper's pulse is |h| - D wide, with D from the PFD pulse fit, and
  moves charge from c beyond D. The flag fixture reads c and the flag's trip
  point in 2.5 ps steps on gate-driven edges and an ideal unit current, and
  the model adds both to the sweep's D.
- The model has no leakage or noise, so a helper that parks stays parked
  until the sequencer's timer ends the acquisition.
- The model has no noise, so it gives no jitter figure.
