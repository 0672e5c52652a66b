# Varactor oxide at the VCTRL rails and K_vco when cold

The varactor is two LVT pfet segments in parallel on each tank node. Each
segment's channel is AC-coupled from the tank through a MIM and biased
through 10 kOhm, its gate is VCTRL and its well is VDD. Each channel bias is
an LVT source follower from a VDD divider (bias_v from 0.5 VDD, bias_low from
0.34 VDD), so the bias follows the varactor threshold over the corners. The
upper segment sits about 0.2 V above the lower one, which spreads the C-V step
over the window of 0.4 to 1.4 V. A pfet_01v8 whose gate is VCTRL shares the
upper follower's pull-up and holds bias_v about 1.4 V above VCTRL when VCTRL
falls below about 0.3 V, so the oxide stays under its rating at the lower
rail. VCTRL meets only that gate, so the loop filter sees no added leakage.

The AC-coupled or slowly settling nodes of vco_core are gate_n, var_p, var_n,
var_low_p, var_low_n and bias_v. bias_low, vref and vref_low are set by
dividers and followers and start settled at the operating point.

## 1. The failure

In the design before this one a single pfet_01v8 segment had its channel at
0.91 VDD from a divider. Two cases failed (runs base_fast and base_slowcold,
vco_bands on the schematic).

| Case | Figure |
|---|---|
| fast, band 0, VCTRL 0 V | varactor oxide 2.24 V (earlier note on the tank stress) |
| ss, 1.71 V, -40 °C, band 3 | K_vco 18.7 to 141.6 MHz/V over the window in 0.25 V steps |
| fast, band 11 | K_vco 60.2 to 107.3 MHz/V |

The oxide of an inversion-mode varactor with its gate on VCTRL sees the
channel's peak, bias plus swing, at VCTRL 0 V, and the segment stops tuning
once VCTRL rises past the peak less the threshold. With the pfet_01v8
threshold near 1.1 V at -40 °C, no channel bias both kept the oxide under
1.95 V at 0 V and tuned at 1.4 V.

## 2. Attempts

Every figure below comes from scratch decks of the VCO core with its coil and
the vco_bands loads on the schematic, one 30 ns run a point, band 0 or band 3
as given. Each run folder is under the run area of this work and named here.

| Attempt | Run | Result |
|---|---|---|
| pfet_01v8, channel bias swept 1.3 to 1.75 V from a source | cv_fast_1 (fast, band 3) | 1.3 V: oxide 1.87 V at 0 V but 7 MHz/V from 1.15 to 1.4 V; 1.75 V: 68 to 127 MHz/V but 2.26 V at 0 V |
| pfet_01v8_lvt, same sweep | cvlvt_fast_1, cvlvt_sc_1, cvlvt_tt_1, cvlvt_slow_1 | K_vco peaks about 0.55 (slow) to 0.87 V (slow and cold) under the channel bias; centring the peak at 0.9 V needs a bias of 1.45 to 1.8 V and so a limit at the rail |
| one LVT segment, follower bias, VCTRL-gated limit, coupling cut to 15 by 15 um | q2_fast, q2_slow_cold (band 0) | ratio 3.0 at fast and 2.05 at slow and cold: the smaller channel swing narrowed the C-V step |
| two LVT segments 0.2 V apart (this design) | q3_fast, q3_slow_cold (band 0) | ratio 1.51 at fast, 2.47 at slow and cold; oxide 1.82 V at fast with VCTRL 0 V |
| upper follower pull-up cut to 6 kOhm with a wide limit pfet | q4_fast, q4_slow_cold (band 3) | the limit reached into the window and bias_v rose to 1.75 V at fast |
| upper follower from 0.61 VDD through 240 kOhm | q5_fast, q5_slow_cold (band 3) | 1.70 at fast, 2.87 at slow and cold; bias_v had not settled within 30 ns |
| upper channel from VDD through 100 kOhm, lower from 0.76 VDD | q6_fast, q6_slow_cold (band 3) | 1.9 at fast, 2.7 at slow and cold, oxide 1.98 V at fast |
| upper segment 56 um, lower 24 um | q7_fast, q7_slow_cold (band 3) | 1.97 at fast, 2.36 at slow and cold |
| both segments at 0.35 um length | q8_slow_cold (band 3) | 2.57 at slow and cold |

A clamp of the varactor gate node behind a series resistor was weighed and
not built. It must hold the gate at about 0.3 V with VCTRL at 0 V and pass
far under 10 nA at 0.4 V and 125 °C, which needs more than three decades
over 0.1 V, while a subthreshold slope near 100 mV a decade at 125 °C gives
about one. A series resistor large enough to make the clamp current small
also puts a pole near the loop's crossover.

## 3. What is left open

At ss, 1.71 V and -40 °C the upper follower runs out of headroom at about
1.61 V, and the lock band's K_vco still falls to less than half its peak at
the top of the window. The LVT threshold is about 0.8 V there and the channel
swing is the smallest of the corners, so the upper segment's C-V step lies
too low, and the channel cannot be biased above VDD. The figures of the
sign-off corners are in section 4.

## 4. Results

The table gives vco_bands on the schematic with this design and the bank
whose off bits sit on their own level (note on the bank's off bits), with
VCTRL stepped every 9 ns. Each run is `signoff sim signoff/todsspll.toml
vco_bands --corner C -j 1`, which also runs the corner at -40 °C, in the run
folders named in the last row. The crossings are in section 1 of the note
"Crossings".

| Figure | Limit | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|---|
| Worst device voltage, VCTRL 0 to VDD (V) | at most 1.95 | 1.827 | 1.736 | 1.915 | 1.778 |
| Worst pair, band, VCTRL | | band1 to VSS, band 2, VDD | bank sp0 to band0, band 1, 0.9 V | gate_n to VSS, band 0, VDD | var_p to VCTRL, band 0, 0 V |
| Least swing, VCTRL 0 to VDD (V) | at least 0.8 | 1.175 | 0.830 | 1.458 | 0.866 |
| Lock band | | 6 | 2 | 11 | 3 |
| K_vco least / greatest (MHz/V) | | 73.3 / 112.5 | 73.8 / 120.9 | 67.6 / 99.4 | 51.8 / 131.3 |
| K_vco ratio | at most 2 | 1.53 | 1.64 | 1.47 | 2.54 |
| Lowest band frequency (GHz) | at most 3.12 | 2.900 | 2.758 | 3.052 | 2.779 |
| Highest band frequency (GHz) | at least 3.28 | 3.478 | 3.327 | 3.631 | 3.389 |
| Least band overlap (MHz) | at least 1 | 47.3 | 42.4 | 51.0 | 45.9 |
| Core supply power (mW) | | 6.17 | 4.94 | 7.76 | 4.53 |
| CPU minutes a run | | 6.5 | 5.7 | 6.5 | 6.0 |
| Run folder | | vb/tt_a | vb/slow_a | vco_bands/fast of the second CI run | vb/slow_a |

At slow and -40 °C the top 0.25 V segment of the lock band still falls to
about half the peak, and the row vco_kvco_ratio_cold stays missed, with
2.54 as its best figure after the nine attempts of section 2.

With VCTRL held 16 ns a step instead of 9 (runs vb_*_q3 and bank/vb_fast),
tt read K_vco 73.9 / 113.5 MHz/V, ratio 1.54, and band edges 2.899 and
3.473 GHz, against 73.3 / 112.5, 1.53, 2.900 and 3.478 GHz with 9 ns steps.
The shorter steps cut a run from about 10 to 6 to 7 CPU minutes on this machine.

The tuning-curve plot of the datasheet was drawn by doc/plots/make_plots.py
from the vco_bands logs at tt, slow and fast of the second CI run of this
work (schematic).
