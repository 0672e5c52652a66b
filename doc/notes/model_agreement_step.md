# Model and transistor loop disagree on the phase step

The loop bench compares the model with the transistor loop on the loop deck's
own phase step. At tt (a `signoff sim signoff/todsspll.toml loop --corner tt`
run on the schematic, before the helper pump's dump follower) the transistor
loop started 42.7 ps early of its final phase, settled within 205 ns and
ended with the sampler 0.64 ps from its zero and no helper pulse. The model,
with the gains measured in the same run (K_vco 79 MHz/V, 12.8 fC pump limit,
R 4.0 kOhm, C1 39.4 pF, C2 2.48 pF, crossover 2.3 MHz, 59°), gave
model_error_pct = 132 %, against the specification's 20 %.

The model starts from the first row of the trajectory with V1 and V2 both at
the first VCTRL sample, 0.939 V. The transistor's VCTRL at that edge already
holds the first gm pump step, and C1 is not at the same voltage, so the two
runs start about 1 MHz apart in frequency, which moves the phase by about
1.7 ps a reference period. The model's helper also sits at 62 ps from the
pump's zero with a 74 ps dead zone (design review case H1), while the
transistor loop's helper stayed quiet. Which of these gives the difference
was not found. The row model_agreement stays on the pending list.
