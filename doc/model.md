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

The equations of one step are listed below. Here θ is the lag in VCO cycles,
h the helper's error as the PFD sees it, V1 and V2 the voltages on C1 and
on C2 (VCTRL), and F the band table.

| Block | Equation |
|---|---|
| Sampler and gm pump | Q_s = q_max tanh(K sin(2πθ) / q_max), with K = gm τ A, when SSPD_EN is high |
| Helper PFD | h = θ / f_vco + o, less one reference period for each period the PFD has lost |
| Helper pump | w = |h| - D when that is at least the PFD's least pulse, else zero; Q_h = I_up (w - L_up) or -I_dn (w - L_dn), never of the wrong sign, when FLL_EN is high |
| Helper flag | set when h > D + m_up or h < -(D + m_dn), or when w > 0 |
| Filter | V2 += (Q_s + Q_h) / C2, clipped to the rails, then V1 and V2 relax with τ_f = R C1 C2 / (C1 + C2) |
| VCO | θ += N - ∫ F(band, V2(t)) dt over the period |
| Preset | V1 = V2 = VMID while VCTRL_PRESET is high |

HELPER_FLAG is set whether or not FLL_EN is high, because the PFD runs in
either case. Its stretcher takes the PFD's lead gates through inverters of its
own, so it is set by runts that never reach half swing on UPD and DND. It
therefore trips past the dead zone by the margins m_up and m_dn, which the model
bench measures on a fixture of its own, and ahead of the first pulse that
reaches the pump. A period whose error lies between the two sets the flag and
moves no charge. L_up and L_dn are the
widths that the helper pump loses while its switch turns on. The lag θ is
counted from the pump's zero charge point, so o is the helper's error there. The band table is fitted in tank
capacitance, 1/f² = a0 + a1 band + a2 band² + g(VCTRL), with g a natural
cubic spline through the measured VCTRL levels, straight beyond them and
shared by every band. The model bench then pins the table to a settled run of
the preset band: g is scaled about the lock point to that run's slope, and
every band is moved so that the preset band meets the target there.

The sequencer (`model/sequencer.py`) follows pll_ctrl from FLL_EN onwards at
the logic clock: the sticky flag with FLAG_CLR, the two-stage synchroniser,
the windows and their verdicts, handover, LOCKED and loss of lock. It reads
its constants from the RTL package `logic/pll_ctrl_pkg.sv`, so the model and
the RTL share one source. `model/linear.py` gives the linearised loop for
python-control, in continuous form for the crossover and margin and in the
model's own sampled form for the tests.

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
| `sequences.run_sequences(params, constants, band)` | the handovers and the one-period slips each way at eight delays into a lock window, judged on the sequencer's LOCKED, CLK_READY and SLIP |
| `sequences.summary(handovers, slips, constants)` | the bench's lines: each failed sequence, then failed_sequences and the slip figures |
| `compare.compare(params, band, path)` | model_error_pct against a loop bench trajectory file |
| `benches/loop_model.model_error(path, band, start_offset_hz)` | the loop bench's comparison: the gains measured by the model bench's fixtures in the loop's band in the same run, then model_error_pct and the figures behind it; the model starts start_offset_hz (0 by default) from the target |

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
| Lock | the same deck on the preset band alone, VCTRL 50 mV under the table's lock point for 100 ns and 50 mV over it for 60 ns | the settled K_vco and lock VCTRL that pin the table, and the slope just after the step |
| Helper | helper_edges, pfd_dz, bias and helper_cp at 0.4, 0.9 and 1.4 V under UPD and DND pulses of 0.7 and 1.7 ns; loop_filter under a 50 µA step (`benches/model_helper.sp`) | I_up and I_dn, the lost widths, R, C1 and C2 |
| Sweep | pll_analog, band 7 at VMID, SSPD_EN high, the reference period set so that the sampler's phase slides by 50 ps a period from 250 ps before DIV (`benches/model_blocks.sp`) | A and the sampler's zero, the held common mode, D, o and the least pulses |
| Pump | ref_buf, pulser, sspd, gm_pump, bias and pfd_dz, the tank held still at the held common mode ±0.02 to ±0.4 V and last at ±A (at least ±1 V), each level for two reference periods, with the pump's output at 0.4, 0.9 and 1.4 V in turn (`benches/model_pump.sp`) | gm τ, q_max and the pump's zero at each VCTRL level |
| Flag | helper_edges and pfd_dz with helper_cp as its load, one pair of edges every 4 ns spaced by a helper error of 40 to 160 ps in 5 ps steps and 200 to 300 ps, each way, FLAG_CLR high between pairs | the flag's trip point and the first pulse on UPD and DND each way, and the margins m_up and m_dn |

The lock run is read over the last 25 ns of each level, about 80 VCO periods.
It starts again about its own lock point when the table's lies more than
50 mV from the settled one. The varactor's channels and their bias settle
with a time constant of about 10 ns after a VCTRL step, so the slope read
1 to 4 ns after the step (printed as kvco_lock_early_mhz_per_v) is about 0.82
to 0.85 of the settled one.

Every transient follows a reset, because the first transient after the
operating point starts the divider in another state. The reference idles at
its mean level until it starts, so ref_buf's AC coupling does not move the
strobe during the sweep.

The helper's dead zone D and the dz bench's offset are found from the sweep
by the dz bench's own definition (`measure.deadzone`), at the top level with
its real loads; the model's o adds the lag of the pump's zero. The pump's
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

The loop bench's comparison runs the first run, the sweep and the pump run
in the transistor loop's own band, with no other band, so its band table is
that band's curve. The model starts with V1 and V2 at the VCTRL where it
runs on the target, because the loop bench presets VCTRL so that the free
VCO does, and one VCTRL sample of the trajectory carries the varactor's
ripple at the VCO frequency (25 mV peak to peak at tt).

Lock time is the worst case of a sweep from the preset band (the band nearest
3.2 GHz at VMID) with VCTRL at VMID. The VCO starts off the target at VMID by
0, ±5, ±10 MHz and so on, out to half the wider band step beside the preset
band plus one count of the band search (6.25 MHz), and never less than
±20 MHz. It starts at lags of eight points across one VCO period and fifteen
across one reference period, because the divider's state at FLL_EN is
arbitrary. Each case runs 1500 reference periods (7.5 µs), and a
case that never locks counts as 7.5 µs. Lock time runs from FLL_EN to the
later of LOCKED and the sampler's error staying within 2 ps of its final value.

The flag run gives, on each side, the least error that sets HELPER_FLAG and
the least that puts a pulse on UPD or DND at half swing, and fits the
fixture's own dead-zone edge from its pulse widths as the dz bench does. The
margins are the trip points less those edges, and the model adds them to the
sweep's dead zone, which is measured on the real drive. In that run the pump
is only the PFD's load and takes an ideal unit current. The loop bench's
comparison needs no flag, because the flag does not move the loop.

The bench then runs the sequences that depend on the gains on the model's
sequencer, which reads the RTL's constants. The handovers start in the preset
band with the helper's error at FLL_EN at -0.95, -0.5, 0, 0.5 and 0.95 D,
once with VCTRL at VMID and once on frequency at the lock VCTRL. Each must
reach LOCKED within 7.5 µs and see no flagged window in the 1 µs after it.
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

The figures below come from `signoff sim signoff/todsspll.toml model --corner
CORNER -j 1`, one run a corner. The gains are measured on the schematic and
the lock time is the model's.

| Figure | tt (model_tt2) | slow (model_slow3) | fast |
|---|---|---|---|
| preset band, lock VCTRL | 6, 1.03 V | 1, 0.75 V | not measured |
| K_vco | 79 MHz/V | 91 MHz/V | |
| held amplitude A | 1.59 V | 1.24 V | |
| detector gain, charge limit | 36 fC/rad, 12.7 fC | 46 fC/rad, 17.6 fC | |
| pump zero after the sampler's zero | 34 ps | 18 ps | |
| helper current, lost width up / down | 0.77 mA, 161 / 15 ps | 0.78 mA, 175 / 45 ps | |
| D, o (dz definition), o at the pump's zero | 85, 20, 54 ps | 103, 26, 44 ps | |
| least pulse up / down | 0 / 35 ps | 46 / 74 ps | |
| R, C1, C2 | 4.0 kΩ, 39.4 pF, 2.48 pF | 4.8 kΩ, 44.0 pF, 2.78 pF | |
| crossover, phase margin | 2.3 MHz, 59° | 3.7 MHz, 62° | |
| start errors, cases | ±25 MHz, 253 | ±30 MHz, 299 | |
| cases not locked in 7.5 µs | 117 | 284 | |
| lock_time_us | 7.5 (missed) | 7.5 (missed) | |

At fast the operating point is found only by a 20 ns transient, and the
circuit is still settling during the sweep: the pump charge misses its fit
by 3.9 fC rms and the bench stops (run model_fast2). The stalled cases and
their causes are described in the notes on the helper's offset at the
pump's zero, its quiet zone at slow and the helper pump's lost width.

The table above was measured before helper_cp's dump switches were moved onto
a copy of VCTRL and its switch drivers strengthened. With that change the
model bench gives a lost width of 37 / 60 / 140 ps up at VCTRL 0.4 / 0.9 /
1.4 V at tt (run m2_tt) and 67 / 94 / 204 ps at slow (run m2_slow), and the
down pump loses none. The cases not locked fall to 86 of 253 at tt and stay
at 286 of 299 at slow, so lock_time is still 7.5 µs at both. The sign-off
run's figures are given in the README.

With the pump measured on a still tank and the added VCTRL levels (run
model1_tt, schematic, with the dump follower), tt gives the figures below.
The crossover is well above the 4 MHz of the plan, because the sweep's
memory had hidden two thirds of the detector's gain.

| Figure | tt (model1_tt) |
|---|---|
| preset band, lock VCTRL, K_vco | 6, 1.00 V, 97 MHz/V |
| held amplitude A, held common mode | 1.58 V, 1.31 V |
| detector gain, charge limit | 99 fC/rad, 16.2 fC |
| pump zero after the sampler's zero | 2.4 ps |
| D, o (dz definition), o at the pump's zero | 74, 28, 30 ps |
| lost width up / down at the lock VCTRL | 76 / -35 ps |
| least pulse up / down | 67 / 43 ps |
| crossover, phase margin | 6.8 MHz, 60° |
| cases not locked in 7.5 µs | 1 of 253 |
| lock_time_us | 7.5 (missed) |

The one case that never locks starts on the target frequency 117 ps late.
The helper's error is then 147 ps, which leaves an UP pulse of 74 ps after
the dead zone. That is wider than the least pulse (67 ps), so the flag is set
in every window, but narrower than the 76 ps that the helper pump loses, so
no charge moves and the sequencer never hands over.

The loop bench's comparison on the transistor loop's phase step gives the
figures below (schematic, with the dump follower). The figures of loop1_tt
and loop2_tt are the loop bench's own, loop2_tt with the final fixtures. The
other two are the comparison rerun alone on the trajectories of loop1_tt and
loop1_slow, with the pump's levels out to ±0.3 V at tt and ±1 V at slow.

| Corner | Run | Step | K_vco | Detector gain, limit | Crossover | model_error_pct |
|---|---|---|---|---|---|---|
| tt | loop1_tt | -42.6 ps | 88 MHz/V | 117 fC/rad, 15.7 fC | 7.2 MHz | 9.0 % |
| tt | loop2_tt | -42.6 ps | 88 MHz/V | 127 fC/rad, 15.4 fC | 7.8 MHz | 9.3 % |
| tt | cmp2_tt | -42.6 ps | 87 MHz/V | 125 fC/rad, 16.7 fC | 7.6 MHz | 7.4 % |
| slow | cmp3_slow | -51.0 ps | 110 MHz/V | 68 fC/rad, 21.3 fC | 6.1 MHz | 42.4 % (missed) |

At slow the transistor VCO starts 0.57 MHz off the target. The comparison
takes such an error as start_offset_hz, but the loop bench does not measure
and pass it yet (see the note on the phase step).

## 5. Limits of the model

- In the model bench the sampler is measured in band 7 at VMID, while the
  loop locks at the preset band's own VCTRL.
- The band table is fitted from five bands read within 20 ns of their start.
  Its curve is trusted only for its shape away from the lock point, where
  the settled lock run pins it.
- The VCO is memoryless in the model. In the transistors about a fifth of
  K_vco follows VCTRL with a lag of 10 to 15 ns (the varactor's channels),
  which costs the loop 2 to 5° of margin at 4 MHz.
- The model has no path from the sampler's phase to the VCO frequency. The
  sampler's switching pulls the tank by an amount that depends on where it
  samples, -4.3 ppm for each ps of error at slow, and the model misses the
  transistor loop's phase step by that (note on the cause of the model's
  miss).
- The helper's pulse is |h| - D wide, as the dz bench measures it, and
  appears from the least pulse, which the sweep reads in steps of 50 ps. Near
  the edge the circuit's pulses are narrower than that line, so the band in
  which the flag is set and no charge moves differs from the flag fixture's:
  44 ps wide on the up side at tt and missing on the down side in the model,
  against 17 ps on either side on the fixture (run model_tt2).
- The model has no leakage or noise to move a helper that has parked inside
  that band, so an acquisition that ends there stays there.
- The pump is memoryless in the model. In the transistor loop its mirrors
  lag the held voltage by about a nanosecond, which matters only while the
  phase moves by tens of ps a period.
- The model has no noise, so it gives no jitter figure.
