# Helper pump's charge window wider than half a VCO period at slow

## 1. Fault

Read from the charge that helper_cp moves into VCTRL (note on the dead zone
from the charge window), the helper's zero-charge window was ±164 ps at slow,
against the row dead_zone's 156 ps, with an idle margin of -29.5 ps (dz
bench, run dzq_slow of that note, schematic). The window was 326 ps wide in
helper error, more than a VCO period, so two lock points of the sampler
could both lie in the helper's quiet window. The PFD's own dead zone, the
zero of the fitted pulse widths, was 66.9 ps there, and the row had passed on
that figure.

## 2. Cause

Scratch decks of pfd_dz, helper_cp and the bias block, with REFP and DIV from
gate-driven edges, each error held for two reference cycles and VCTRL at
0.9 V, traced each pulse through the chains at slow (folder build/exp of this
work, not kept in the repository). The PFD's lead gates put out the right
pulse, but every stage after them narrowed it, and the stages that turn a low
pulse into a high one lost 25 to 40 ps each, because the cells' hvt pfets
are slow at slow. A DND pulse of 98 ps at half swing reached the nand2_4 of
helper_cp as a runt that peaked at 1.5 V, the inv_4 behind it rose to 1.1 V,
and the switch gates never moved. Between the lead gate and the switch gates
a pulse passes nine stages, so UPD pulses up to about 95 ps and DND pulses up
to about 120 ps moved no charge at slow. The down side, which has no stretch
in helper_cp, swallowed about 25 ps more than the up side, which put the
window's centre 15 ps off.

## 3. Attempts

Each variant was run on the scratch decks at slow, the edges read where the
charge of a cycle reaches 8 fC. Half-widths in ps of helper error.

| Variant | slow | fast |
|---|---|---|
| as it was | 161.6 | 111.9 |
| resistors of 0.5 um, no RC in the late copies | 139.2 | not run |
| nand2_4 lead gates and inv_2, inv_4, inv_8 after them | over 170 | not run |
| inv_8 in place of helper_cp's first inv_4 stages | 161.4 | not run |
| skewed inverter (weak nfet, l 0.5 um) after each lead gate | 91.3 | 72.6 |
| the same with l 1 or 2 um | down edge past -115 | not run |
| dfrbp_2 detector flops, 8 um resistors | about 84 | 54.3 |
| dfrbp_2, 15.5 um resistors | up edge 94.1, down edge past -125 | 81.2 |
| dfrbp_2, 15.5 um resistors, down stretch | 96.0 | 71.4 |

dfrbp_2's Q_N falls about 95 ps after its Q rises at slow (about 20 ps for
dfrbp_1), and the lead gate takes Q of one flop and Q_N of the other. Every
lead pulse therefore starts that much wider, and since the lag is a gate
delay it grows with the width that the chains swallow. With it alone the
window at fast fell to ±54 ps, too near the helper's offset, so the
resistors went back to 15.5 um. The skewed inverter with a 0.5 um nfet gave
about the same window, but at 1 um the down side swallowed every pulse in
the run's span, so its stretch moved too steeply with the nfet to keep.

## 4. Fix

The detector flops are dfrbp_2, the late copies' resistors are 15.5 um long,
and helper_cp holds each down pulse on after DND falls with the same weak
pfet stretch as the up side. The flag's copy of the down chain carries the
same stretch, so the flag still sets only where the pump moves charge.

The dz bench, driven by the VCO core, gives the window below (runs
i27/dz_tt, i27/dz_slow, i27/dz_fast and i27/dz_cold, `signoff sim
signoff/todsspll.toml dz --corner C --samples 0 -j 1`, schematic, nominal),
in ps on the VCO's phase against the sampler's hold.

| Figure | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| down edge, up edge | -84.7, +78.1 | -112.1, +90.8 | -58.2, +92.2 | -94.8, +110.9 |
| dead_zone_ps | 81.4 | 101.5 | 75.2 | 102.9 |
| offset_ps | 3.3 | 10.6 | -17.0 | -8.1 |
| idle_margin_ps | 71.6 | 44.2 | 58.2 | 45.3 |

The model bench on the same circuit (runs i27/model_tt, i27/model_slow,
i27/model_fast and i27/model_cold) locked every start in 2.27, 2.75, 2.27 and
2.92 us, with no failed sequence and a flag gap of -2.5, -2.5, 0 and 0 ps.
The helper pump's idle power at tt is 1.875 mW, of which pfd_dz takes
0.138 mW (helper_pump bench, run i27/hp_tt).

Eight mismatch samples a corner (runs i27/dz8_tt, i27/dz8_slow and
i27/dz8_fast, `--samples 8`) gave least idle margins of 51.4, 17.4 and
41.9 ps. The least, at slow, is sample 4, with D of 124.4 ps and o of
14.4 ps.
