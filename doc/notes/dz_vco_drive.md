# Helper dead zone on the VCO core

The dz bench measured the helper's dead zone D and its lock offset o with the
divider driven from an ideal Q 10 tank at 0.5 V a side and the pump biased
from an ideal 20 µA source. At fast it signed off an idle margin of 13.0 ps,
which the real swing cut to 5.8 ps and the sampler's load then raised to
22.3 ps (review case W4). The bench now drives pulser, div_buf, div16 and
pfd_dz from the VCO core itself, and takes IB_CP and IB_GM from the bias
block.

## 1. Bench

The deck contains vco_core with its bank and the coil, the pulser, sspd,
gm_pump, div_buf, div16, cnt_div4, pfd_dz, helper_cp, out_buf and bias, with
the wire loads of pll_analog. The reference drives REFB through 50 Ω, SSPD_EN
and FLL_EN are high, and VCTRL is held by a source in place of the loop
filter. The whole bench is one transient, which pauses to read the VCO and
move the reference.

1. Band 7 runs at VMID for 12 ns with the reference at 200 MHz. The band
   nearest 3.2 GHz is taken from that frequency, since 1/f² rises by about
   2.0 % of its value per code, and VCTRL moves to the lock point along
   95 MHz/V.
2. At 20.5 ns the band is checked from the frequency in the new band, taken
   back to VMID and raised by 0.2 %, because 8 ns after a band change the
   VCO still runs 0.12 to 0.39 % below its later frequency. At slow this
   moved the lock from band 1 to band 2, and the VCO then settles for 15 ns
   more.
3. The VCO frequency, a DIV edge and the pulser's and the PFD's replica
   delays are read, and the reference's later edges are moved so that it
   runs 50 ps short of sixteen VCO periods, with DIV 320 ps ahead of the
   replica delay in the first cycle. The pause falls in a low half of REFB,
   so the reference waveform stays continuous.
4. In the second cycle the period is set again from the VCO's frequency over
   the first, because the VCO was still rising by up to 0.3 % at slow.
5. The sweep stops 4.6 periods after the first UPD pulse, which leaves the
   UPD fit at least three pulses whatever D is.

The post script takes each cycle's phase at the VCO edge that launched its
DIV edge, found back through VCOD. That edge was the crossing nearest the
hold at every corner, so the correction read zero. The first cycle of the
sweep is dropped, because a DND pulse of the last 200 MHz cycle can reach
into it (3.2 ns at slow).

The fit of each side now takes pulses from 80 to 300 ps. On the VCO core,
pulses up to about 100 ps wide shrink faster than the phase (a slope of 1.2
to 1.3 ps per ps at slow), and under mismatch runts of 32 to 35 ps appeared.
Fitted from 15 ps, two runs at slow that differed only in the slide gave
o of 21.7 and 10.5 ps (runs nom1_slow and nom2_slow, schematic); fitted from
80 ps they gave 9.3 and 13.1 ps. D keeps its meaning, the zero of the line
that the pulse width follows, and the model bench reads the same fit.

## 2. Results

The table lists the nominal runs of the final bench (runs fin2_tt,
fin2_slow and the nominal run of smp3_fast, schematic). CPU time is the user
plus system time of the signoff command, a quarter of smp3_fast's at fast.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band, VCTRL (V) | 6, 0.943 | 2, 1.032 | 11, 0.987 |
| VCO frequency in the sweep (GHz) | 3.2038 | 3.2106 | 3.2057 |
| Peak differential swing (V) | 1.270 | 1.044 | 1.474 |
| VCO_N mean, amplitude (V) | 1.025, 0.585 | 1.020, 0.474 | 1.054, 0.691 |
| Divider delay, VCO to DIV (ps) | 191 | 246 | 148 |
| Slide a cycle (ps), cycles fitted | 48.7, 14 | 45.6, 15 | 48.2, 14 |
| dead_zone_ps | 46.5 | 63.2 | 36.5 |
| offset_ps | 4.0 | 13.3 | -18.6 |
| idle_margin_ps | 42.5 | 49.9 | 17.9 |
| Narrowest pulse (ps) | 61.7 | 51.5 | 76.8 |
| Quiet half-width, inner to outer (ps) | 72.8 to 121.5 | 90.2 to 136.0 | 71.6 to 119.5 |
| CPU minutes | 2.3 | 2.7 | 2.6 |

Three mismatch samples at each corner (runs smp3_tt, smp3_slow and
smp3_fast, schematic) gave the ranges below. The VCO's figures moved by under
0.5 %, so the spread is the divider's and the PFD's.

| Figure | tt | slow | fast |
|---|---|---|---|
| dead_zone_ps | 39.0 to 62.5 | 51.3 to 95.7 | 32.2 to 45.5 |
| offset_ps | 0.9 to 14.4 | 4.4 to 27.6 | -21.6 to -11.2 |
| idle_margin_ps | 32.7 to 61.6 | 36.4 to 56.1 | 14.4 to 29.5 |
| Narrowest pulse (ps) | 28.9 to 66.7 | 66.5 to 96.3 | 64.6 to 79.8 |
| CPU minutes, nominal and three samples | 7.2 | 10.9 | 10.3 |

The whole bench, nominal and three samples at each corner, costs about
28 CPU minutes, so the project row on idle_margin_ps takes three samples.

## 3. The quiet window

The fitted D leaves out the narrowest pulse that the PFD passes, 50 to 100 ps
here, so the helper stays quiet over a wider window. The bench prints its
half-width between two bounds, the cycles without a pulse (inner) and the
pulses on either side (outer), one slide apart. Nominally the outer bound
and |o| add up to 149 ps at slow against the 156 ps of half a VCO period. In
two of the three samples at slow the outer sums exceed it (191 and 192 ps,
with inner sums of 141 and 144 ps, run smp3_slow), so a helper error near
the edge of its quiet window may stand nearer the sampler's next lock point
than its own and hand over there. The rows judge the fitted D, as before, and meet at
every corner and sample. Whether the second condition of the helper's idle
should use the quiet window instead is left to the design review.

## 4. Notes on the deck

At the first pause ngspice prints "Too many iterations without convergence"
in place of "pause requested". The transient goes on from the same point
without a step in the tank voltage, and the later pauses print the usual
message.

Between the cycles with pulses and those without, DIV moved against the VCO
by 3 to 4 ps (DIV less REFP against the phase at the hold, runs nom2_tt and
nom2_slow). The source of this step was not looked for.
