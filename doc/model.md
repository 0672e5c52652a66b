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
| Helper pump | Q_h = I_up (h - D) for h > D, -I_dn (-h - D) for h < -D, zero inside, when FLL_EN is high |
| Filter | V2 += (Q_s + Q_h) / C2, clipped to the rails, then V1 and V2 relax with τ_f = R C1 C2 / (C1 + C2) |
| VCO | θ += N - ∫ F(band, V2(t)) dt over the period |
| Preset | V1 = V2 = VMID while VCTRL_PRESET is high |

HELPER_FLAG is set by any period in which |h| > D, whether or not FLL_EN is
high, because the PFD runs in either case. The band table is fitted in tank
capacitance, 1/f² = a0 + a1 band + a2 band² + g(VCTRL), with g piecewise
linear in VCTRL and shared by every band.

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
| `params.rtl_constants(path)` | every `localparam int` of the package; a garbled line or a missing name is an error |
| `loop.Loop(params, band, vctrl, phase_s, f_ref)` | the loop, started at a VCTRL (VMID by default) and a lag in seconds |
| `Loop.step(band, fll_en, sspd_en, vctrl_preset)` | one reference period, returning a `Cycle` |
| `Loop.kick(phase_s)` | a phase step (a cycle slip is `kick(T_vco)`) |
| `sequencer.lock_run(params, constants, ...)` | one acquisition with the sequencer's windows |
| `compare.compare(params, band, path)` | model_error_pct against a loop bench trajectory file |

A `Cycle` holds `time_s`, `f_vco_hz` (mean over the period), `phase_error_s`
(VCO zero crossing after the hold instant, wrapped to ±T_vco/2),
`helper_error_s`, `helper_pulse`, `vctrl_v` (at the reference edge) and the two
pump charges.

## 3. Model bench

`benches/model_bench.py` measures every gain at the corner in one ngspice
call, through the corner's header and netlist, and then runs the model. The
deck (`benches/model_blocks.sp`) holds the pll_analog top level with VCTRL
forced through its test pad and both pumps' enables as listed below, and two
small fixtures beside it. The runs and what each gives are listed below.

| Run | Circuit | Gives |
|---|---|---|
| First | top level, band 7, VCTRL at 0.9, 0.4 and 1.4 V; helper_cp with its own bias at the same three VCTRL levels under UPD and DND pulses of 0.6 and 1.6 ns; loop_filter under a 50 µA step | band 7's curve, the divider's phase, I_up and I_dn, R, C1 and C2 |
| Sweep | top level, band 7 at VMID, SSPD_EN high, the reference period set so that the sampler's phase slides by 50 ps a period from 250 ps before DIV | A, the pump charge against phase (K, q_max), D and o |
| Bands | top level, bands 0, 3, 11 and 15 at VMID | the rest of the band table |

The helper's dead zone D and lock offset o are found from the sweep by the
dz bench's own definition (`measure.deadzone`), at the top level with its real
loads. The pump's charge per period is the charge into the VCTRL force over
each reference period. It is fitted against the sampler's phase directly,
because the pump's gain at the top level depends on the held common mode and
a fixture with DC inputs does not give the same curve. The helper currents
are interpolated at the preset band's lock VCTRL.

Lock time is the worst case of a sweep from the preset band (the band nearest
3.2 GHz at VMID) with VCTRL at VMID. The VCO starts 0, ±5, ±10, ±15 or
±20 MHz off its band's frequency, and at lags of eight points across one VCO
period and fifteen across one reference period, because the divider's state at
FLL_EN is arbitrary. Each case runs 1500 reference periods (7.5 µs), and a
case that never locks counts as 7.5 µs. Lock time runs from FLL_EN to the
later of LOCKED and the sampler's error staying within 2 ps of its final value.

## 4. Results

The figures below come from `signoff sim signoff/todsspll.toml model --corner
CORNER -j 1`, one run a corner. The gains are measured on the schematic and
the lock time is the model's.

RESULTS_TABLE

## 5. Limits of the model

- The sampler and pump characteristic is measured at VCTRL = VMID in band 7,
  while the loop locks at the preset band's own VCTRL.
- The band table is fitted from five bands. The VCO frequency still drifts by
  a few MHz during the first 100 ns of a run at the slow corner, so the table
  can be off by that much.
- The helper's pulse is |h| - D wide, as the dz bench measures it. Pulses
  below the PFD's smallest output are not modelled.
- The model has no noise, so it gives no jitter figure.
