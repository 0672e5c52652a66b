# The gm pump for a 4 MHz loop that holds a slip

The first gm pump was a bare lvt pair on a 30 uA tail. Its charge per volt
set a crossover of 9.0, 6.6 and 8.5 MHz at tt, slow and fast, and its tail
limited the charge to 15.4 fC a period, so the helper's burst after a
one-period slip stayed on the filter for over 100 periods and the logic read a
loss of lock. Halving the gain of that pair would also have halved its limit.

## Design

Each input now has its own 40 uA tail, and a 1 um poly resistor between the
two sources sets the gain near 2/R. The gain then follows the resistor, not
the pair's gm, and the pair stays linear to about 1 V of held difference.
The drains fold into pfet sources of 80 uA each, so the output spans
+-80 uA, and cascoded mirrors carry the two legs to the output. The folding
cascodes hold the pair's drains near VDD - 0.3 V whatever VCTRL is, and the
output mirrors keep their current to within a few hundred nanoamperes from
0.4 to 1.4 V. The enable's complement comes through an always-on
transmission gate, so that both switch pairs change within a few ps of each
other; with one inverter of skew the charge per volt fell by 10 % from 0.4 to
1.4 V. The dump follower was doubled so that its output resistance stays
near 1 to 2 kOhm over the window. C1 went from 39.4 to 35.5 pF to keep the
zero near 1.1 MHz and the lock time, and the loop filter's fault patch
follows it.

## Runs

The first cut (23 kOhm, C1 39.4 pF, runs pump/sim_model_*_g1 and
pump/sim_offset_*_g1, schematic) crossed over at 3.99, 4.04 and 3.36 MHz at
tt, slow and fast with 62, 62 and 60 degrees, and the offset bench read -4.13
to +1.53 ps at tt, -5.44 to +2.93 ps at slow and -2.27 to +2.85 ps at fast
over 20 samples. The second cut (20.5 kOhm, C1 35.5 pF, runs
pump/sim_model_*_final) gave the figures below on the model bench as it then
was, which read K_vco from the band table and the pump at VMID.

| Corner           | Band | K_vco      | Charge per volt | Limit   | Crossover | Margin | Lock time |
|------------------|------|------------|-----------------|---------|-----------|--------|-----------|
| tt               | 6    | 105 MHz/V  | 0.0338 fC/mV    | 50 fC   | 4.35 MHz  | 61 deg | 2.27 us   |
| slow             | 2    | 120 MHz/V  | 0.0320 fC/mV    | 168 fC  | 4.30 MHz  | 60 deg | 2.91 us   |
| fast             | 11   | 87 MHz/V   | 0.0353 fC/mV    | 35 fC   | 3.75 MHz  | 59 deg | 2.43 us   |
| slow at -40 C    | 3    | 184 MHz/V  | 0.0389 fC/mV    | 44 fC   | 6.34 MHz  | 57 deg | 2.43 us   |

The limit at slow is the fit's bound: the pair is still linear at the held
amplitude there. The offset bench on the second cut read -4.03 to +1.28 ps at
tt, -5.02 to +2.68 ps at slow and -2.17 to +2.71 ps at fast (runs
pump/sim_offset_*_final).

## Gain read low

The model bench then pinned the band table at a settled lock run and read the
pump at the lock VCTRL. At tt it read K_vco 118.4 MHz/V and 0.0347 fC/mV, and
the crossover came out at 4.93 MHz, above the 4.8 MHz that the project row
allows (run lead/model_tt). The resistor was raised to 25 kOhm for 4 MHz on
those gains. Its figures at every corner come from the CI run of this work
and are given in the README.

## Slow and cold

The first cut crossed over at 5.77 MHz at slow and -40 C, where band 3 locked
at 0.79 V with a table K_vco of 184 MHz/V. With the resistor at 25 kOhm and
K_vco read at the settled lock point (144.5 MHz/V) the CI run of this work
gives 4.61 MHz with 60.5 degrees there.
