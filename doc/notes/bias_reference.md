# Bias reference tolerant of the resistor corners

## 1. Design

Each output of the bias block (IB_GM, IB_CP, IB_CMP) is the sum of a PTAT
current and a CTAT current, both set by resistors. In the PTAT core an error
amplifier holds the emitter of one pnp (Q1) and the top of R1, above eight
pnps (Q2), at the same voltage, so that R1 carries the ΔVeb of the 8:1 pair
(59 mV at tt) and each branch carries 4.1 µA. A second amplifier copies Veb of
Q1 onto R2, which sets the CTAT branch to 7.6 µA at tt. Each output sums
fourteen PTAT units and six CTAT units. The ports and VMID's divider are
unchanged.

The sign-off corners pair high resistance with 125 °C and low resistance with
-40 °C. A reference that goes as 1/R therefore needs a positive temperature
slope that cancels the resistor corner at slow and fast, and at the crossings,
where the pairing is reversed, that slope and the resistor corner add. The
crossings' spread is then set by how far the resistor moves between its
corners. R1 carries about 70 % of the output and is n-diffusion, which moves
by ±10 % between the resistor corners against about ±14 % for res_high_po. R2
carries the rest and is res_high_po, 1 µm wide, because an n-diffusion R2 of
103 kΩ would be several millimetres long. The mix of PTAT and CTAT units sets
the slope.

The table below gives a test resistor of each kind at every corner (run rchar,
schematic). The n-diffusion moves more at slow and fast, where its larger
temperature coefficient adds to the corner, and much less at the crossings.

| Resistor (kΩ) | tt | slow | fast | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| res_high_po, 1 x 10 µm | 3.628 | 4.312 | 3.051 | 3.975 | 3.309 | 3.238 | 4.063 |
| res_generic_nd, 4 x 40 µm | 1.195 | 1.489 | 0.987 | 1.180 | 1.246 | 1.218 | 1.207 |

The core has a second rest state with no current, in which ptat_g floats near
VDD and the amplifiers have no tail. A weak pull-up keeps a kick device on
until the tail diode carries current, and the sense device is a 4:1 copy of
that diode, so it wins by a current ratio rather than a threshold. With the
kick device removed the core stayed at zero on both supply ramps at tt and
slow_cold (run no_startup, scratch copy of the schematic). Their running
currents at tt, slow_cold and fast_hot_low equal those of the final runs to
five digits, so the kick adds nothing in the running state.

Both loops have their dominant pole on the pfet gates, at ptat_g (the gates of
51 pfet units) and at ctat_g (3.2 pF of MIM and the gates of 26 units). A
50 nA, 200 ns current pulse into each gate node gave at most 1.3 % overshoot
on the PTAT loop and 9.4 % on the CTAT loop at all seven corners and crossings
(runs final/step_*, a scratch deck of the bias and the bench's loads on the
schematic). After a 1 µs supply ramp the outputs settle within 0.1 % in 2.2 to
2.4 µs at tt, slow_cold and fast_hot_low (runs final/ramp_*), and during
start-up they overshoot to as much as 134 µA at slow_cold for about a
microsecond after the kick.

## 2. Figures

The table below comes from the pump_bias bench on the schematic (runs
final/tt, final/slow, final/fast and final/slow_m40, the last with
`--at temp=-40`). The crossings are in section 6 of the note "Crossings". The
old figures are those of the beta multiplier through the same bench (runs
base_tt, base_slow, base_fast and base_slow_cold_at).

| Figure | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| IB_GM, IB_CP, IB_CMP (µA) | 20.09, 20.07, 20.06 | 19.60, 19.57, 19.56 | 20.96, 20.93, 20.93 | 17.00, 16.97, 16.97 |
| Beta multiplier, same outputs (µA) | 20.09, 20.06, 20.05 | 20.34, 20.30, 20.28 | 20.48, 20.45, 20.45 | 13.45, 13.43, 13.43 |
| Helper current, least and greatest (mA) | 0.759, 0.810 | 0.751, 0.814 | 0.774, 0.835 | 0.616, 0.686 |
| gm pump limit, up and down (µA) | 27.2, 27.9 | 27.2, 27.9 | 28.1, 28.5 | 21.2, 22.2 |
| VMID (V) | 0.900 | 0.855 | 0.945 | 0.855 |
| Bias power (mW) | 0.229 | 0.196 | 0.271 | 0.186 |
| Least output after the 1 µs and 100 µs ramps (µA) | 20.06, 20.06 | 19.56, 19.56 | 20.93, 20.93 | 16.97, 16.97 |

The power at tt is 0.229 mW against the 0.2 mW of the plan's budget and
0.265 mW for the beta multiplier. Of it, 0.108 mW is the three 20 µA outputs
delivered to their loads, 0.081 mW the VMID divider, and 0.039 mW the
reference itself. At tt the outputs move from 18.7 µA at -40 °C to 21.5 µA at
125 °C (run final/tt_temps) and by under 0.01 % between 1.71 and 1.89 V (run
final/tt_vdd).

The outputs are pfet_01v8_lvt of 4 µm length, where the beta multiplier had
pfet_01v8 of 1 µm. Into a swept output voltage IB_GM holds within 3 % up to
1.2 V at slow and falls to 17.5 µA at 1.5 V, where the old output gave 19.2 µA
(runs compliance/new_slow and compliance/old_slow). The loads sit near 0.7 V.
Over ten mismatch samples at tt the outputs spread with a sigma of 0.49 to
0.56 µA, against 1.08 to 1.18 µA for the beta multiplier (runs final/tt_mc10
and base_tt_mc10). No row holds the mismatch.

Two benches that use the bias were run once with it. The model bench at slow
gives a lock time of 2.75 µs, a crossover of 4.26 MHz and 61° of phase
margin (run check_model_slow, with the time-out tripled), where the last
sign-off run gave 2.75 µs and 4.3 MHz, and the outbuf
bench at tt with the nominal sample gives 49.89 % after trim and 49.11 %
before (run check_outbuf_tt). The model bench at tt did not finish within
its 18 minutes on the loaded machine (run check_model_tt), and the loop,
spur and offset benches were not run.

## 3. Failures on the way

The beta multiplier gave 20.1 to 20.5 µA at the sign-off corners but 13.4 µA
at slow_cold and ff_passives_high and 30.8 and 33.0 µA at fast_hot_low and
ss_passives_low (runs base_*), because its current goes as 1/(µR²) and the two
terms cancel only where the corners pair them. It was replaced.

The same PTAT and CTAT reference with R1 in res_high_po (2 x 89 µm) held the
sign-off corners at 19.9 to 20.7 µA but gave 15.4 to 27.3 µA at the crossings,
and 0.57 mA of helper current at slow_cold (runs alt_poly_r1, scratch copy of
the schematic). The highest crossing is 1.77 times the lowest there, against
1.49 with R1 in n-diffusion, because the poly moves further between its
corners.

The first start-up sensed the core on Q1's emitter with a 1 µm nfet. At ss and
125 °C, where Veb falls to 0.63 V, that nfet could not hold the kick node low
against the pull-up, and the kick device fed current into ptat_g in the
running state. The outputs read 19.98 µA at slow and 25.63 µA at
ss_passives_low, against 19.60 and 24.71 µA with the present start-up, while
tt and fast_hot_low did not move (runs fail_kick). The sense device is now the
4:1 copy of the tail diode described above.

With R1 2 µm wide and R2 0.35 µm wide, the outputs at ss were 6 % above those
at ff at the same temperature and resistor corner (24.94 against 23.54 µA at
125 °C, 17.34 against 16.33 µA at -40 °C, runs fail_width). Both widths follow
the active and poly width corners of ss and ff. At 4 µm and 1 µm the
difference is 2.8 %.

With pfet units of 2 x 2 µm and a 16 x 2 µm amplifier pair, ten mismatch
samples at tt spread with a sigma of 0.85 to 0.88 µA (run
fail_small_units/tt_mc10). A 32 x 4 µm pair alone brought it to 0.68 to
0.74 µA (run fail_small_units/tt_mc10_large_pair), and 4 x 4 µm pfet units as
well to 0.49 to 0.56 µA.

Without its 3.2 pF capacitor the CTAT loop rang, with 34 % overshoot at tt and
41 % at slow_cold on the same current pulse (runs fail_nocomp). R2 with the
capacitance at ctat_f gives that loop its second pole, near 15 MHz by
estimate, and the capacitor keeps the crossover well below it.
