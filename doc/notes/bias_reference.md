# Bias reference tolerant of the resistor corners

## 1. Design

The bias block is a beta multiplier whose outputs (IB_GM, IB_CP, IB_CMP)
each sum a PTAT current from the multiplier and a CTAT current from a pnp.
The ports and the VMID divider are those of the first bias.

In the multiplier a pfet mirror (xpa, xpb) runs equal currents through an
8:1 nfet pair (xna, xnb), and R1 sits in the source of the eight-unit side.
The pair runs in weak inversion (W/L 40 at 4 µA), so R1 carries a multiple
of VT ln 8 and the current goes as T/R1. With the bulk at VSS the ideal drop
is VT ln 8 (53.8 mV at tt). The kit's models give 69.5 mV at tt, 1.29 times
that, because their subthreshold slope factor exceeds the body-effect
factor. The ratio is 1.35 to 1.37 at -40 °C and 1.26 to 1.27 at 125 °C over
the corners and crossings (runs bias2/final/core_*). A pair of nfet cascodes
(xca, xcb) holds the drain of xnb at that of xna. Each branch carries 4.1 µA
at tt.

A four-unit copy of the multiplier's pfet mirror biases Q1 at 4 µA. A
follower amplifier copies Veb of Q1 onto R2, which sets the CTAT branch to
7.6 µA at tt. Each output sums seventeen PTAT units and three CTAT units.

The sign-off corners pair high resistance with 125 °C and low resistance
with -40 °C. A current that goes as 1/R therefore needs a positive
temperature slope that cancels the resistor corner at slow and fast. At the
crossings, where the pairing is reversed, the slope and the resistor corner
add, so the crossings' spread is set by how far the resistors move between
their corners. R1 carries 86 % of the output at tt and is n-diffusion. R2
carries the rest and is res_high_po, 1 µm wide, because an n-diffusion R2 of
103 kΩ would be several millimetres long. The mix of PTAT and CTAT units
sets the slope.

The table below gives a test resistor of each kind at every corner (runs
bias2/rchar/rchar_*, schematic). Between the resistor corners at the same
temperature the n-diffusion moves by a ratio of 1.20, p-diffusion by 1.34,
res_high_po by 1.30 and res_xhigh_po by 1.35, so R1 stays n-diffusion.

| Resistor (kΩ) | tt | slow | fast | slow_cold | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| res_generic_nd, 4 x 40 µm | 1.195 | 1.489 | 0.987 | 1.180 | 1.246 | 1.218 | 1.207 |
| res_generic_pd, 4 x 40 µm | 1.968 | 2.578 | 1.552 | 2.085 | 1.920 | 1.877 | 2.132 |
| res_high_po, 1 x 10 µm | 3.628 | 4.312 | 3.051 | 3.975 | 3.309 | 3.238 | 4.063 |
| res_xhigh_po, 1 x 10 µm | 21.20 | 24.35 | 18.02 | 24.37 | 18.00 | 18.00 | 24.37 |

The multiplier also rests with no current, where ptat_g floats near VDD. A
weak pull-up keeps a kick device on until the tail diode carries current,
and the sense device is a 4:1 copy of that diode, so it wins by a current
ratio rather than a threshold. With the kick device removed the outputs
stayed under 0.13 µA after the 1 µs ramp at all seven corners and crossings,
and under 0.01 µA after the 100 µs ramp at the four at 27 °C and -40 °C
(runs bias2/no_kick/pb_*, scratch copy of the schematic). At 125 °C leakage
started it within the 100 µs ramp. Started from a running node set, the
outputs with and without the kick device agree within 1 nA at all seven
(runs bias2/no_kick/core_* against bias2/final/core_*), so the kick adds no
current in the running state.

The multiplier's loop has its poles at ptat_g and nbias and a positive loop
gain of about 0.3 at its operating point (hand estimate). The follower loop
has its dominant pole at ctat_g (4.1 pF of MIM and the gates of 17 pfet
units). A 50 nA, 200 ns current pulse into ptat_g, nbias and ctat_g in turn
gave at most 1.1 %, 0.5 % and 7.8 % overshoot at all seven corners and
crossings (runs bias2/final/step_*, a scratch deck of the bias with the
bench's loads on the schematic). After a 1 µs supply ramp the outputs settle
within 0.1 % by 1.7 to 2.3 µs from the start of the ramp (runs
bias2/final/ramp_*). Just after the kick they overshoot to as much as 69 µA
at ff_passives_high.

## 2. Figures

The table below comes from the pump_bias bench on the schematic (runs
bias2/final/tt, slow, fast and slow_m40, the last with `--at temp=-40`). The
crossings are in section 6 of the note "Crossings". The figures of the two
earlier designs come from the same bench, those of the bandgap-style
reference from runs bias/final/* and those of the first beta multiplier from
runs bias/base_tt, base_slow, base_fast and base_slow_cold_at.

| Figure | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| IB_GM, IB_CP, IB_CMP (µA) | 20.10, 20.08, 20.07 | 19.84, 19.81, 19.80 | 21.08, 21.06, 21.05 | 17.02, 16.99, 16.99 |
| Bandgap-style reference, same outputs (µA) | 20.09, 20.07, 20.06 | 19.60, 19.57, 19.56 | 20.96, 20.93, 20.93 | 17.00, 16.97, 16.97 |
| First beta multiplier, same outputs (µA) | 20.09, 20.06, 20.05 | 20.34, 20.30, 20.28 | 20.48, 20.45, 20.45 | 13.45, 13.43, 13.43 |
| Helper current, least and greatest (mA) | 0.759, 0.810 | 0.759, 0.823 | 0.778, 0.840 | 0.617, 0.686 |
| gm pump limit, up and down (µA) | 27.3, 27.9 | 27.5, 28.2 | 28.2, 28.7 | 21.2, 22.3 |
| VMID (V) | 0.900 | 0.855 | 0.945 | 0.855 |
| Bias power (mW) | 0.235 | 0.201 | 0.280 | 0.192 |
| Least output after the 1 µs and 100 µs ramps (µA) | 20.07, 20.07 | 19.80, 19.80 | 21.05, 21.05 | 16.99, 16.99 |

The same bench with the gm pump and the helper pump disabled, as they are in
reset, gave the same outputs and the same least outputs after both ramps at
all seven corners and crossings (runs bias2/final/pbreset_*, scratch copy of
the bench).

The power at tt is 0.235 mW against the 0.2 mW of the plan's budget. Of it,
0.108 mW is the three outputs delivered to their loads, and 0.127 mW the
reference and the VMID divider. At tt the outputs move from 18.8 µA at
-40 °C to 21.8 µA at 125 °C (run bias2/final/tt_temps) and by 0.6 % between
1.71 and 1.89 V (run bias2/final/tt_vdd).

Into a swept output voltage IB_GM at slow holds within 1.5 % of its value at
0.7 V up to 1.2 V and falls to 17.7 µA at 1.5 V (run
bias2/final/compl_slow). The loads sit near 0.7 V. Over ten mismatch samples
at tt the outputs spread with a sigma of 0.26 to 0.28 µA, against 0.49 to
0.56 µA for the bandgap-style reference and 1.08 to 1.18 µA for the first
beta multiplier (runs bias2/final/tt_mc10, bias/final/tt_mc10 and
bias/base_tt_mc10). No row holds the mismatch.

The outbuf bench at tt with the nominal sample gives 49.89 % after trim and
49.11 % before (run bias2/check_outbuf_tt), as it did with the bandgap-style
reference. The loop, spur and offset benches were not run with this bias.

## 3. Failures on the way

The first beta multiplier ran its pair in strong inversion and gave 20.1 to
20.5 µA at the sign-off corners but 13.4 µA at slow_cold and
ff_passives_high and 30.8 and 33.0 µA at fast_hot_low and ss_passives_low
(runs bias/base_*), because its current goes as 1/(µR²) and the two terms
cancel only where the corners pair them.

A bandgap-style reference replaced it: an error amplifier forced the ΔVeb of
an 8:1 pnp pair onto the n-diffusion R1, with the CTAT branch as now. It
gave 20.07, 19.57 and 20.93 µA at tt, slow and fast and 16.5 to 24.7 µA at
the crossings (runs bias/final/*), but the specification and the
architecture call for a beta multiplier, so its PTAT core was rebuilt as
one. On the way to it the following failed (runs under bias, scratch copies
of the schematic).

- R1 in res_high_po gave 15.4 to 27.3 µA at the crossings and 0.57 mA of
  helper current at slow_cold (runs alt_poly_r1).
- A start-up that sensed Q1's emitter with a 1 µm nfet let the kick device
  feed ptat_g in the running state at ss and 125 °C, where Veb falls to
  0.63 V. The outputs read 19.98 µA at slow and 25.63 µA at ss_passives_low
  instead of 19.60 and 24.71 µA (runs fail_kick). The sense device became
  the 4:1 copy of the tail diode that the multiplier keeps.
- R1 2 µm wide and R2 0.35 µm wide made the outputs at ss 6 % higher than at
  ff at the same temperature and resistor corner (runs fail_width), because
  both widths follow the active and poly width corners.
- Without a capacitor on ctat_g the CTAT loop overshot by 34 % at tt and
  41 % at slow_cold (runs fail_nocomp).

The beta multiplier then met three failures of its own (runs under bias2,
scratch copies of the schematic).

The pair without cascodes (unit 80 x 2 µm) gave 1.37 times VT ln 8 on R1.
Its drains sit 0.5 V apart, so drain-induced barrier lowering moved that
ratio by 1.8 % between 1.71 and 1.89 V and put fast 4.4 % above slow_cold
(runs bias2/cores/cores2_*). The fast corner, at 1.89 V, then rose against
slow_cold. With fourteen PTAT and six CTAT units the outputs were 18.5 µA at
slow and 21.6 µA at fast (runs bias2/fail_no_cascode/core_*), and the best
mix of the measured unit currents still left slow_cold at 16.5 µA, where the
helper current falls by proportion to about 0.60 mA, the row's limit. The
cascodes cut the supply term to 0.35 % and the difference between fast and
slow_cold to 1.6 % (runs bias2/cores/cores3_*).

The cascoded pair with 80 x 2 µm units started too slowly. Its 12 pF of gate
on nbias left the least output at 18.20 µA after the 1 µs ramp at tt and
-40 °C, against 18.75 µA running (run bias2/fail_slow_pair/tt). Units of
40 x 1 µm keep W/L and the weak inversion with a quarter of the gate, and
with them nbias reached its running value within about 0.2 µs of the end of
the ramp (run bias2/scratch/ramp_l1_tt_m40). The mismatch sigma over ten
samples was 0.24 to 0.27 µA with the larger units and 0.25 to 0.28 µA with
the smaller (runs bias2/scratch/mc_a3 and mc_l1).

With three CTAT units an output instead of six, ctat_g lost about 1.2 pF and
the CTAT loop's step overshoot rose to 14.0 % at fast and 13.4 % at
slow_cold, and after the 1 µs ramp slow_cold settled only at 3.0 µs (runs
bias2/fail_ctat/step_* and ramp_*). A 4.1 pF capacitor alone brought the
overshoot to 9.9 % but delayed settling to 3.5 µs, and a 4 µA tail alone
made the overshoot 28 to 29 % (runs bias2/fail_ctat/c4_* and t4c32_*). The
amplifier's pair is now 2 x 2 µm, so that with the 4 µA tail its
transconductance stays near that of the old pair at 2 µA, and the capacitor
is 4.1 pF.
