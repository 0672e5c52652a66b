# Model bench on the mended VCO and bias

The first sign-off run with the two-segment varactor, the bank on its own
off-bit level and the new bias (CI run of this work on a clean clone,
schematic) met two failures in the model bench's fixtures.

## 1. The bias still starting after the fallback operating point

At fast the model bench stopped with "helper pump at mid VCTRL: up -0.005 mA,
down -0.020 mA", so lock_time had no value at fast and the fault
filter_c1_tenth could not be told apart. The fixture deck (band 7) found no
operating point by gmin or source stepping, and ngspice fell back on its 20 ns
transient operating point. The first bias started within those 20 ns; the
new one takes about 2 µs from zero (note on the bias reference), so the
helper fixture's bias copies were still starting and gave almost no current.
A DC operating point of the bias alone at fast converged at once to its
running state (ptat_g 1.197 V, 21.1 µA out).

Scratch op runs of the fixture deck at fast showed that the stepping failed
because of the bank: with band 0 true gmin stepping converged; with band 7 it
converged once the bank's switch and bias nodes had nodesets, VSS for the on
bits and the off-bit level for the others; nodesets on the four bias
instances alone did not help.

The model bench now sets those bank nodesets from the band it runs, and
refuses a run whose fixture band fell back on the transient operating point
before its sweep ended. The model bench at fast then gave lock_time 2.59 µs
(run mb/fast, 11.8 CPU minutes), with no fallback in the run.

## 2. The band table read too soon after each VCTRL step

The loop bench's comparison at fast read K_vco 65.5 MHz/V at the lock point,
against about 97 MHz/V from vco_bands in the same band, and the model missed
the transistor loop by 32.7 % at fast and 32.5 % at slow (CI run). The band
table held each VCTRL level 3.5 ns and read from 1 ns after the step, while
the two-segment varactor moves the frequency within 2 ns of a step and then
creeps for about 10 ns more. The levels are now held 9 ns and read over their
last 4.5 ns, and VMID over the 6 ns before the first step. Rerun on the CI
run's transistor trajectories (scratch runs of the comparison, schematic) the
model read 92.0 MHz/V at fast and 112.8 MHz/V at slow, and missed by 25.3 %
and 25.6 %.

## 3. What is left

At fast the transistor loop's VCTRL fell from 0.921 V to 0.907 V during the
60 ns before the enables, and the VCO ran 212 ppm slow over the last 25 ns
before them, while the preset's second free run, from the same start with
VCTRL 6.9 mV higher and the sampler at its zero crossing instead of 45 ps
from it, ran 195 ppm fast (CI run). The model starts with the measured -212
ppm and overshoots: with no start offset the same comparison missed by
17.3 %. Whether that offset is the sampler's pull at the start phase, which
the model does not have, or the droop of VCTRL was not settled here.

The presets' release runs were raised from two to four, which brought the
slow nodes' start within 5.3 mV at fast and 1.7 mV at slow (against 21.7 and
9.8 mV). The loop bench with both changes (runs lp/fast and lp/slow,
schematic) gave:

| Figure | slow | fast |
|---|---|---|
| Free VCO error before the enables (ppm) | 2.7 | -226.0 |
| Model's K_vco at the lock point (MHz/V) | 106.6 | 98.4 |
| model_error_pct (row at most 20) | 26.1 | 23.2 |
| Frequency error in lock (ppm) | 1.53 | 4.61 |
| Phase drift in lock (ps) | 0.09 | 0.73 |
| Reference spur (dBc) | -48.51 | -46.87 |

Before this work the model missed at slow by 24.1 % and met at fast with
11.8 % (earlier sign-off run). The row stays on the pending list at slow and
fast with these figures; tt met at 11.1 % in the CI run.

In the second CI run of this work (clean clone, schematic) the model bench
gave lock_time 2.43, 3.07 and 2.59 us at tt, slow and fast, so the row now
misses at slow. Its worst case at slow starts on frequency half a reference
period out of phase and hands over at 2.43 us. The earlier sign-off run gave
2.75 us there with the band table read 1 ns after each step; no attempt on
it was made in this work, and the row is on the pending list.
