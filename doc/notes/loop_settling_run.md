# Loop bench presets on the mended VCO

The loop bench's presets were set before the bank's off bits got their own
stiff level: a band probe on the whole loop deck and a 200 ns settling free
run for the VCO's AC-coupled nodes. Together they cost about 7 of the loop
bench's 30 CPU minutes at tt (run base_loop_tt, schematic). Both are now
shorter, and the loop's own figures did not move.

## 1. Band probe on the VCO alone

The probe now runs on the VCO core with its coil and tank loads
(vco_loaded, with the loop filter on VCTRL) instead of the whole deck. The
VCO deck's operating point then guides the first run of the whole deck
through the core's nodes, which are the ones whose stepping fails at fast
(the note on the fast preset run). Only the core's nodes are carried over,
because vco_loaded holds the sampler's strobes and the trim inputs at
sources, and a nodeset on such a node ended the probe with "out of memory"
under KLU in the first try.

The following table compares the probe in both decks at tt.

| Figure                        | Whole deck (base_loop_tt) | VCO alone (new_loop_tt1) |
|-------------------------------|--------------------------:|-------------------------:|
| Band 0 at 0.9 V (GHz)         |                   3.42078 |                  3.42052 |
| Band 15 at 0.9 V (GHz)        |                   2.93307 |                  2.93250 |
| Preset band                   |                         6 |                        6 |
| Preset band at 0.9 V (GHz)    |                   3.19786 |                  3.19700 |
| K_vco from the probe (MHz/V)  |                    105.56 |                   105.75 |
| Probe, wall minutes           |                       2.4 |                      0.4 |

## 2. Settling run

In the 200 ns settling run at tt (run base_loop_tt) the slowest of the slow
nodes, the bank's switch nodes, settled with a time constant of about 14 ns
and the nfet gate with about 11 ns. Over 10 ns windows every node was within
1 mV of its final mean from 70 ns on, and within 0.25 mV from 90 ns on. The
settling run now stops at 120 ns and takes the means of its last 20 ns, which
leaves half as much time again as tt needs for the longer time constants at
slow.

The checks that the bench prints for the preset came out the same at tt.
The table below compares them.

| Figure                                 | 200 ns (base_loop_tt) | 120 ns (new_loop_tt1) |
|----------------------------------------|----------------------:|----------------------:|
| Release error after four runs (mV)     |                  3.06 |                  3.02 |
| Free VCO error at the preset (ppm)     |                 -11.5 |                 -13.3 |
| Drift over the preset's window (ppm)   |                  -8.3 |                  -8.6 |
| Preset VCTRL (V)                       |                0.9035 |                0.9033 |
| Settling run, wall minutes             |                   4.8 |                   3.2 |

The settled node means of the two runs differ by 0.2 mV at most. The free
run's frequency still wanders by about 40 ppm over 100 ns after the nodes
have settled (60 to 200 ns in base_loop_tt), with VCTRL held by the filter
alone, so a longer settling run would not make the preset's error smaller.

## 3. Loop figures

The closed loop from the shorter presets gave the figures below at tt.

| Figure                      | base_loop_tt | new_loop_tt1 |
|-----------------------------|-------------:|-------------:|
| freq_error_ppm              |         3.42 |         3.36 |
| phase_drift_ps              |         0.52 |         0.52 |
| ref_spur_dbc                |       -51.89 |       -51.92 |
| power_mw                    |       13.31  |       13.31  |
| helper_pulses_lock          |            0 |            0 |
| model_error_pct             |         9.13 |         9.19 |

At slow (run new_loop_slow) the release error came to 1.85 mV and the
preset's drift to -4.1 ppm. The loop settled within 2 ps in 270 ns and gave
1.65 ppm, 0.12 ps of drift, -48.54 dBc and 11.55 mW. The model missed it by
23.0 %, against 26.1 % in the last sign-off run, and the row stays on the
pending list at slow.

## 4. Cost

The loop bench took 30.1 CPU minutes at tt (new_loop_tt1) against 29.7
(base_loop_tt), and 24.1 at slow (new_loop_slow). The machine carried five
to seven other runs during the new runs: the same 510 ns closed loop took
16.4 minutes in new_loop_tt1 against 11.4 in base_loop_tt. Scaled by that
ratio the tt run comes to about 21 minutes. Its closed loop and the model
comparison are now about 80 % of the bench.

## 4. The preset at fast in the CI run

In the CI run of this work the loop bench at fast still locked (5.10 ppm,
0.84 ps, settled 150 ns after the enables), but its presets ended farther
from the target than before. The first free run read 409 ppm, the secant
gain between the two free runs came out 54 MHz/V against 96 MHz/V from the
band probe, and the second free run was still 178 ppm off, so the VCO ran
362 ppm off in the 25 ns before the enables (against about -226 ppm in the
run before this work). The model comparison starts from that error and
read 65.4 % against 23.2 % before (row model_agreement, pending). The
settling run's cut to 120 ns and the probe on the VCO-only deck were not
run apart at fast, so which of them moved the preset is not known. A fix
would run the preset at fast with each change alone, and correct VCTRL a
third time where the secant gain leaves the probe's by more than a third.
