# Crossings

The sign-off corners pair slow transistors with high resistance and
capacitance at 125 °C, and fast transistors with low passives at -40 °C. The
crossings below take each block's shortest bench once where those pairings
break: slow and cold, fast and hot at low supply, and the passives against
the transistors. They are defined in `benches/crossings.toml`, which includes
the sign-off's benches and has no rows, so each figure was judged by hand
against the specification's limit. Every figure comes from the schematic.

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 °C | high |
| fast_hot_low | ff | 1.71 V | 125 °C | low |
| ss_passives_low | ss | 1.71 V | 125 °C | low |
| ff_passives_high | ff | 1.89 V | -40 °C | high |

## 1. VCO bands

Each run is `signoff sim benches/crossings.toml vco_bands --corner X -j 1
--out DIR` (the Makefile's `vco_crossings` runs all four), made with the
two-segment varactor, the bank whose off bits sit on their own level, and
the 9 ns VCTRL steps (runs vbx/<crossing> of that work). The band figures
are taken over the VCTRL window of 0.4 to 1.4 V; the stress and the swing
over VCTRL from 0 to VDD.

| Figure | Limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| Lowest band frequency | at most 3.12 GHz | 2.779 | 3.019 | 3.034 | 2.772 |
| Highest band frequency | at least 3.28 GHz | 3.389 | 3.568 | 3.576 | 3.375 |
| Least band overlap (MHz) | at least 1 | 45.9 | 49.7 | 50.4 | 42.6 |
| Least swing, VCTRL 0 to VDD (V) | at least 0.8 | 0.866 | 1.140 | 1.130 | 1.177 |
| Worst device voltage, VCTRL 0 to VDD (V) | at most 1.95 | 1.778 | 1.734 | 1.736 | 1.914 |
| Lock band | | 3 | 10 | 10 | 3 |
| K_vco least and greatest over the window (MHz/V) | | 51.8, 131.3 | 52.2, 104.1 | 62.2, 101.2 | 79.0, 117.0 |
| K_vco ratio | at most 2 | 2.54 | 2.00 | 1.63 | 1.48 |
| Least off-bit switch node (V) | at least 0.1 | 0.412 | 0.352 | 0.382 | 0.357 |
| Drift, 100-150 to 150-200 ns (ppm/ns) | at most 0.1 | 1.2e-11 | 0.045 | 8.9e-12 | 6.0e-12 |
| Core supply power (mW) | | 4.53 | 6.62 | 5.95 | 6.50 |
| CPU minutes | | 6.0 | 6.0 | 5.7 | 6.5 |

At slow and cold K_vco still misses 2:1: the top 0.25 V of the window falls
to about half the peak (the note on the varactor at the rails). At
fast_hot_low the ratio is 1.997, at the limit. The first varactor's band 3
fell to 18.8 MHz/V there; it now keeps 51.8 MHz/V.

## 2. Helper dead zone

Each run is `signoff sim benches/crossings.toml dz --corner X -j 1 --out DIR`
(the Makefile's `dz_crossings`).

| Figure | Limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| Dead zone D (ps) | at most 156 | 116.31 | 73.27 | 96.23 | 78.96 |
| Helper offset o (ps) | | -15.43 | -8.44 | +9.02 | -11.58 |
| Idle margin (ps) | at least 0 | 24.51 | 64.83 | 51.00 | 65.71 |
| CPU minutes | | 2.74 | 2.54 | 2.45 | 2.69 |

These runs were made before the PFD's late copies became a resistor into one
inverter input and its replica window moved about 18 ps later (design review
case H1). The crossings were not run again with that pfd_dz.

## 3. Static phase error

Each run is `signoff sim benches/crossings.toml offset --corner X --samples 0
-j 1 --out DIR` (the Makefile's `offset_crossings`), the nominal sample only.
The phase error is given at VCTRL 0.4, 0.9 and 1.4 V.

| Figure | Limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| Phase error (ps) | within ±10 | -3.63 / -2.72 / -2.50 | -2.69 / -2.00 / -1.29 | -5.06 / -4.19 / -3.69 | +2.18 / +3.14 / +3.78 |
| REF_IN to hold instant (ps) | | 949.4 | 730.4 | 974.4 | 581.0 |
| CPU minutes | | 0.46 | 0.43 | 0.44 | 0.40 |

The mismatch samples were not run at the crossings.

## 4. Output buffer

Each run is `signoff sim benches/crossings.toml outbuf --corner X --samples 0
-j 1 --out DIR`, the nominal sample only.

| Figure | Limit | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| Duty before trim (%) | 48 to 52 (stretch) | 45.038 | 51.486 | 50.369 | 49.337 |
| Duty after trim (%) | 49 to 51 | 50.085 | 49.753 | 49.951 | 49.911 |
| Trim code | | 52 | 21 | 29 | 34 |
| CLK_OUT edges with the VCO still | 0 | 0 | 0 | 0 | 0 |
| CPU seconds | | 35 | 32 | 34 | 43 |

The bench drives the buffer with a sine of fixed swing, and at slow_cold it
still uses the slow corner's 0.96 V. The core swings about 0.87 V at its
weakest band there, so the untrimmed figure of 45.0 % may not be what the
real VCO gives. The stretch row on the untrimmed duty is missed at slow_cold.

## 5. Loop blocks through the model bench

The blocks without a bench of their own (ref_buf, pulser, the dividers,
gm_pump, helper_cp, loop_filter and bias) are measured together by the model
bench. Each run is `signoff sim benches/crossings.toml model --corner X -j 1
--out DIR`, made before the helper pump's dump follower was added, so its
helper figures belong to the earlier helper_cp. Every crossing took 5 to 8
CPU minutes.

| Figure | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| Preset band | 4 | 9 | 9 | 3 |
| Lock VCTRL (V) | 1.333 | 0.955 | 0.767 | 1.001 |
| K_vco at lock (MHz/V) | 36.1 | 85.4 | 79.2 | 87.2 |
| Sampled amplitude (V) | 1.138 | 1.363 | 1.441 | 1.610 |
| Pump charge (fC/mV) | 0.0132 | 0.0273 | 0.0305 | 0.236 |
| Pump charge limit (fC) | 12.0 | 20.3 | 29.8 | 6.7 |
| Dead zone D (ps) | 104.8 | 73.3 | 98.5 | 70.9 |
| Helper offset at the pump's zero (ps) | 54.1 | 47.3 | 54.8 | 45.2 |
| Least up / down pulse (ps) | 64 / 38 | 43 / 57 | 34 / 83 | 45 / 62 |
| Filter R (kOhm), C1 and C2 (pF) | 4.40, 44.0, 2.78 | 3.63, 34.9, 2.19 | 3.59, 34.9, 2.19 | 4.45, 44.0, 2.78 |
| Crossover (MHz), phase margin (°) | 0.69, 37.3 | 2.43, 56.2 | 2.60, 57.1 | 17.3, 35.7 |
| Starts not locked in 7.5 us | 170 of 299 | 126 of 253 | 179 of 253 | 78 of 299 |

Every block worked at every crossing, and the helper's offset at the pump's
zero misses the lock time there as it does at the sign-off corners (design
review case H1). At slow_cold the loop locks near the top of the VCTRL
window, where K_vco has flattened to 36 MHz/V, and the crossover falls to
0.69 MHz. The pump fit at ff_passives_high (a tenfold gain with a 6.7 fC
limit, and a 17 MHz crossover) is out of line with the other corners and was
not looked into, so its loop figures there are not to be trusted.

These runs also predate the model bench's pump fixture on a still tank
(design review case H2), which replaced the sweep's fit of the pump charge
and its zero, and the helper pump's up-pulse stretch. The crossings were not
run again with either.

## 6. Bias and pump currents

Each run is `signoff sim benches/crossings.toml pump_bias --corner X -j 1
--out DIR` (the Makefile's `pump_bias_crossings` runs all four). The bias
block drives a gm_pump at full-scale input, a helper_cp at VCTRL 0.4, 0.9
and 1.4 V and a duty_det. The beta multiplier's figures come from runs
bias2/final/<crossing>. Beside them stand those of the bandgap-style
reference that it replaced (runs bias/final/<crossing>) and of the first
beta multiplier (runs bias/base_<crossing>, start-up figures from runs
bias/old_bench/<crossing>, the same bench on a scratch copy of the
configuration).

| Figure | Goal | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| IB_GM, IB_CP, IB_CMP (µA) | 15 to 26 | 17.02, 16.99, 16.99 | 24.20, 24.16, 24.15 | 24.55, 24.51, 24.49 | 16.84, 16.82, 16.81 |
| Bandgap-style reference, same outputs (µA) | | 17.00, 16.97, 16.97 | 24.03, 24.00, 23.98 | 24.71, 24.67, 24.65 | 16.54, 16.52, 16.52 |
| First beta multiplier, same outputs (µA) | | 13.45, 13.43, 13.43 | 30.88, 30.81, 30.76 | 33.03, 32.95, 32.90 | 13.41, 13.40, 13.39 |
| Helper current, least and greatest (mA) | 0.6 to 1.0 | 0.617, 0.686 | 0.901, 1.003 | 0.933, 1.009 | 0.621, 0.673 |
| Bandgap-style reference, helper current (mA) | | 0.616, 0.686 | 0.895, 0.997 | 0.939, 1.016 | 0.610, 0.661 |
| First beta multiplier, helper current (mA) | | 0.490, 0.545 | 1.142, 1.266 | 1.218, 1.338 | 0.494, 0.538 |
| gm pump limit, up and down, +-120 uA legs (µA) | | 55.0, 58.1 | 74.2, 74.1 | 70.0, 71.3 | 61.7, 62.1 |
| Earlier bare-pair gm pump, limit (µA) | | 21.2, 22.3 | 34.1, 34.9 | 33.6, 34.4 | 22.7, 23.1 |
| First beta multiplier, gm pump limit (µA) | | 16.9, 17.7 | 42.8, 43.8 | 43.9, 45.3 | 18.1, 18.6 |
| VMID (V) | | 0.855 | 0.855 | 0.855 | 0.945 |
| Bias power (mW) | | 0.192 | 0.253 | 0.255 | 0.218 |
| First beta multiplier, bias power (mW) | | 0.184 | 0.347 | 0.365 | 0.211 |
| Least output after the 1 µs and 100 µs ramps (µA) | | 16.99, 16.99 | 24.15, 24.15 | 24.49, 24.49 | 16.81, 16.81 |
| First beta multiplier, same (µA) | | 13.43, 13.43 | 30.76, 30.76 | 32.90, 32.90 | 13.39, 13.39 |

The gm pump's limits come from the same bench on the pump with +-120 uA legs
and a 33 kOhm source resistor (runs lead/pb_slow_cold, lead/pb_fast_hot_low,
lead/pb_ss_passives_low and lead/pb_ff_passives_high of the work on the
acquisition). The bias outputs and the helper currents of those runs equal
the figures above to the digits given. The model bench was not run at the
crossings on this pump.

Every output lies within 15 to 26 µA at the crossings, and the bias starts
on both ramps at each one, also with both pumps disabled as in reset (runs
bias2/final/pbreset_*). The highest IB_GM is 1.46 times the lowest, against
1.49 for the bandgap-style reference and 2.46 for the first beta multiplier.
The spread that remains is set by the n-diffusion R1, which moves by a ratio
of 1.20 between the resistor corners (note "Bias reference tolerant of the
resistor corners"). The helper current stays within 0.6 to 1.0 mA except for
the up current at VCTRL 0.4 V at fast_hot_low and ss_passives_low, which
reads 1.003 and 1.009 mA. Those crossings carry no row. The project rows on
the helper current hold tt, slow, fast and slow at -40 °C, which is
slow_cold. Each run took about 8 CPU seconds.

## 7. The transistor loop at slow and cold

One run of `make loop_slow_cold`, that is `signoff sim benches/crossings.toml
loop --corner slow_cold -j 1`, on the schematic with the two-segment
varactor, the bank on its own off-bit level and the new bias (run
bank/loop_slow_cold of that work, 31.6 CPU minutes on a machine with 8
cores, 5 of them busy).

| Figure | Limit | slow_cold |
|---|---|---|
| Preset band, VCTRL | | 3, 0.790 V |
| K_vco of the preset's last step | | 145.4 MHz/V |
| Free frequency error before the enables | | 314.8 ppm |
| Settled within 2 ps after the enables | | 250 ns |
| Final VCTRL | | 0.778 V |
| Frequency error in lock | at most 20 ppm | 0.66 ppm |
| Phase drift in lock | at most 2 ps | 0.10 ps |
| Helper pulses in the last 40 cycles | 0 | 0 |
| Reference spur, last 10 cycles | at most -45 dBc | -50.61 dBc |
| Spur from the VCTRL ripple | | -91.66 dBc |
| Supply power in lock | at most 35 mW | 10.40 mW |

The first loop at this crossing, with the first varactor, did not settle
within 1 µs (review case W8). This one settled at 250 ns although its
preset left the VCO 315 ppm off: its two free runs read -90 and -313 ppm
and the start +315 ppm, so the preset did not converge at this crossing.
Why was not looked into.

The model comparison that follows the transistor run failed at the model
bench's helper pump fixture: at mid VCTRL the up pulses gave no charge
(up 0.000 mA, down -0.028 mA). That fixture gives each of its three
helper_cp copies its own bias block, and its operating point comes from a
20 ns pseudo-transient; whether a bias copy stayed in its zero-current
state there was not looked into. The pump_bias bench, which ramps the
supply, starts the same bias at this crossing (section 6), and so does the
transistor loop above. The comparison with the model at this crossing is
therefore not made.
