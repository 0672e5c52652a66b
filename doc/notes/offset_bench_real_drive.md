# Offset bench drove the sampler from a stand-in tank

## Cause

The offset bench drove the sampler from a Thevenin tank at VDD/2 with 0.5 V
a side, and the gm pump from an ideal 20 µA source (case W4 of the design
review). The VCO core's tank in the lock band sits higher and swings wider
and unevenly. At tt, band 6 and VCTRL 0.9 V, VCO_P swings 0.71 V and VCO_N
0.58 V a side about means of 1.034 and 1.024 V. The sampler's own load also
takes 10 to 15 % off the swing of a Thevenin tank. On the stand-in drive
the error at slow and VCTRL 0.9 V read -4.23 ps, against -0.65 ps on the
real drive.

## Fix

The offset bench is now a command bench that runs three decks a sample.

1. The VCO core with its tank loads (vco_loaded) runs in the lock band for
   5, 3 and 3 ns at VCTRL 0.9, 0.4 and 1.4 V. Each node's mean, half its
   peak-to-peak swing and the frequency are read over the last 2 ns of
   each step. The lock band is the one nearest 3.2 GHz at 0.9 V. The run
   starts from the corner's nominal band, moves and runs again when it lands
   more than half a band step away, and fails beyond one band step.
2. The detector deck drives each tank node at its own measured mean and
   amplitude at each VCTRL point. Each source is scaled once by the VCO
   core's swing over the loaded swing before the second strobe. IB_GM comes
   from the bias block through an ammeter, and IB_CP and IB_CMP go into the
   receiving diodes of helper_cp and duty_det.
3. A deck of ref_buf alone gives the REF_IN-to-hold delay at 40 and 60 %
   reference duty (note on the reference duty).

A single deck was tried first. Every detector run then evaluated the VCO's
devices as well, and the old detector deck with the VCO added at zero supply
took 30.6 CPU s against 16.3 s at tt (hand run on the schematic).

Started at mid-rail, the VCO read its amplitude 4.7 % high and its means
20 mV low after 5 ns at slow, which moved the error by up to 0.4 ps. The
nfet gate is AC-coupled from VCO_P and settles with a time constant near
12 ns. The tank now starts at the means that the corner's nominal run read,
and a sample that reads more than 15 mV from its start runs again from what
it read. Against runs of 40 ns at slow, the readings then lie within 1.1 %
and 1.3 mV, and the settled values move the error by under 0.05 ps at tt
and slow.

## Results

The figures below are nominal, on the schematic, from the offset runs
base_tt, base_slow and base_fast (stand-in drive) and m2_tt, m2_slow and
m2_fast (VCO core's drive).

| Figure                          | tt, before | tt, after | slow, before | slow, after | fast, before | fast, after |
|---------------------------------|------------|-----------|--------------|-------------|--------------|-------------|
| phase_error_ps, VCTRL 0.4 V     | -2.28      | -1.79     | -5.09        | -1.42       | 2.80         | 1.22        |
| phase_error_ps, VCTRL 0.9 V     | -1.47      | -1.22     | -4.23        | -0.65       | 3.77         | 1.72        |
| phase_error_ps, VCTRL 1.4 V     | -0.96      | -0.92     | -3.69        | -0.10       | 4.44         | 2.01        |
| turnoff_ps                      | 8.56       | 11.02     | 10.22        | 15.30       | 11.33        | 10.95       |
| track_lag_ps                    | 9.69       | 12.44     | 14.23        | 16.29       | 6.31         | 9.08        |
| IB_GM, µA                       | 20 (ideal) | 20.10     | 20 (ideal)   | 19.84       | 20 (ideal)   | 21.08       |

The tank that drove each run at VCTRL 0.9 V is given below.

| Figure                     | tt      | slow    | fast    |
|----------------------------|---------|---------|---------|
| lock band                  | 6       | 2       | 11      |
| frequency, GHz             | 3.2007  | 3.1939  | 3.1989  |
| amplitude, VCO_P / VCO_N V | 0.714 / 0.585 | 0.590 / 0.474 | 0.821 / 0.691 |
| mean, VCO_P / VCO_N V      | 1.034 / 1.024 | 1.027 / 1.018 | 1.065 / 1.052 |
| source scale for the load  | 1.139 / 1.140 | 1.170 / 1.181 | 1.112 / 1.114 |

Hand runs of the detector deck of run final_slow, which read the tank 5 ns
after a start at mid-rail, show where the change at slow comes from. The
ideal 20 µA source in place of the bias block moved the error at VCTRL
0.9 V by 0.01 ps, leaving out the scaling for the sampler's load by
-0.71 ps, and setting both means to VDD/2 by -1.89 ps.

The crossings ran on the same bench, nominal, in the offset runs
m2_slow_cold, m2_fast_hot_low, m2_ss_passives_low and m2_ff_passives_high.
Their figures are given below.

| Crossing         | band | IB_GM, µA | VCTRL 0.4 V, ps | 0.9 V, ps | 1.4 V, ps |
|------------------|------|-----------|-----------------|-----------|-----------|
| slow_cold        | 3    | 17.02     | -1.81           | -0.78     | -0.28     |
| fast_hot_low     | 9    | 24.20     | -0.21           | 0.34      | 1.05      |
| ss_passives_low  | 10   | 24.55     | -1.79           | -1.09     | -0.47     |
| ff_passives_high | 3    | 16.84     | 0.96            | 1.61      | 1.96      |

Three mismatch samples at slow (run m3s_slow) gave -2.00 to -0.16 ps over
the three VCTRL points, and three at fast (run s3_fast, tank started at
mid-rail) 0.75 to 2.17 ps.

The ngspice CPU time of a nominal sample is given below, from runs m2_tt,
m2_slow and m2_fast. The whole bench, read by /usr/bin/time on signoff,
took 22.9, 23.4 and 25.3 s at tt, slow and fast, against 16.7, 19.2 and
15.4 s for the old bench (runs base_tt, base_slow and base_fast), about
1.4 times as much. The machine ran four to six other simulations, which
slows each one. Run back to back at fast, the detector deck took 22.6 s
against 19.7 s for the old deck, the cost of the bias block.

| Deck     | tt, s | slow, s | fast, s |
|----------|-------|---------|---------|
| VCO      | 4.1   | 3.2     | 4.9     |
| detector | 16.9  | 18.1    | 18.4    |
| duty     | 0.9   | 0.9     | 0.9     |
