# Model and transistor loop disagree on the phase step

The loop bench compares the model with the transistor loop on the loop deck's
own phase step. At tt (a `signoff sim signoff/todsspll.toml loop --corner tt`
run on the schematic, before the helper pump's dump follower) the transistor
loop started 42.7 ps early of its final phase, settled within 205 ns and
ended with the sampler 0.64 ps from its zero and no helper pulse. The model,
with the gains measured in the same run (K_vco 79 MHz/V, 12.8 fC pump limit,
R 4.0 kOhm, C1 39.4 pF, C2 2.48 pF, crossover 2.3 MHz, 59°), gave
model_error_pct = 132 %, against the specification's 20 %.

## Cause

Three faults added up, none of them in the comparison's measure.

The model started with V1 and V2 at the first VCTRL sample of the
trajectory. VCTRL carries a 25 mV peak-to-peak ripple at the VCO frequency
from the varactor, and the trajectory samples it once at each reference
edge, so the sample moves with the sampler's phase. The first sample read
0.939 V and the last ones 0.925 V, while the mean over whole VCO periods was
0.932 V before the pumps were enabled and 0.934 V in lock. The transistor
VCO ran within 0.4 ppm of the target before the enable, as its preset
intends, but the model started 1.1 MHz fast, which cancelled the pump's
pull for the whole run.

The sweep that gave the pump's gain slides the VCO by 50 ps a reference
period. The gm pump's mirrors settle over about a nanosecond, and the pump
pulse starts 0.15 ns after the hold, so each pulse still carries the
previous period's held voltage. The fit read 36 fC/rad with its zero 34 ps
late. The transistor loop's own charge per period, rebuilt from VCTRL with
the measured R, C1 and C2, rose by about 2.6 fC per ps near lock (130
fC/rad), and the loop locked 0.6 ps from the sampler's zero. On a still tank
the same sampler and pump give 99 fC/rad with the zero 2.4 ps from the
sampler's (run model1_tt).

The band table was piecewise linear through VCTRL levels 0.5 V apart. The
varactor is steepest below VMID, so the chord above 0.9 V gave 79 MHz/V at
the lock point, while the transistor loop's frequency against its mean
VCTRL gave 103 to 111 MHz/V.

The model's helper did not pulse once the model started on the target
frequency, so the helper's window was not a cause in this run.

## Fix

- The comparison starts the model with both capacitors at the lock level,
  the state that the loop bench's preset sets up, and only its phase off.
- The pump is measured on a still tank (fixture `benches/model_pump.sp`):
  the sampler and pump with their pulser hold eight differential levels
  about the sweep's held common mode, each for two reference periods, and
  only the second is read. The detector's zero lag follows from the sampler's
  sine and the pump's zero.
- The first run of the model bench adds VCTRL levels at 0.65 and 1.15 V,
  and the band table's varactor term is a natural cubic spline.
- The comparison measures its blocks in the transistor loop's own band and
  skips the other bands.

## Attempts

The attempts are listed below. The first two reuse the trajectory of the
sign-off run and the third runs the loop bench on the current circuits.

| Attempt | Run | model_error_pct |
|---|---|---|
| Model starts at the lock level, gains of the sign-off run | trajectory of the sign-off run at tt, offline | 51.7 % at tt |
| Static pump, spline varactor, VCTRL levels near lock | gains of model1_tt on the same trajectory, offline | 7.2 % at tt |
| All of the above in the loop bench | loop1_tt (signoff sim, row met) | 9.0 % at tt |
| The same, comparison rerun alone | cmp2_tt, cmp3_slow on the trajectories of loop1_tt and loop1_slow | 7.4 % at tt, 42.4 % at slow |
| The loop bench with the final fixtures | loop2_tt (signoff sim, row met) | 9.3 % at tt |

In loop1_slow the comparison itself failed, because the sweep had been cut
to 18 reference periods and the slow corner's dead zone (D = 125 ps) left one
UP pulse to fit. The sweep is back at 21 periods. The pump run's levels were
widened to ±1 V in the same step, because at slow the pump is still nearly
linear at ±0.3 V and its limit was not fixed by the fit (69 fC).

## Slow corner

At slow the row is still missed. The transistor VCO ran 0.57 MHz (180 ppm)
fast over the last reference periods before the pumps were enabled, so the
loop bench's preset does not put it on the target there, as it does at tt
(0.4 ppm). Started 0.57 MHz fast, the model gives 24.4 % on the same
trajectory (offline). The rest comes from the transistor VCO's frequency
moving by about 0.08 MHz a period after the enable while the mean VCTRL
moves by only 0.5 mV, more than K_vco explains. The sampler loads the tank
by an amount that depends on where it samples (at tt the enable alone moved
the VCO by 145 ppm), and the model has no such path. `model_error` takes the free VCO's error
before the enable as start_offset_hz. The slow figure above was taken before
the loop bench measured and passed it, so it starts the model on the target.

The loop bench now measures the free VCO's error over the 25 ns before the
enables and starts the model from it. In the sign-off run of 2026-12-23
(schematic) the row gave 11.4 % at tt, 24.1 % at slow and 11.8 % at fast,
with the free VCO 18.7, 158.4 and -21.7 ppm from the target. Slow stays
on the pending list with 24.1 %.
