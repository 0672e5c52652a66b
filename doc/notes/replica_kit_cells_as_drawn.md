# The REFP replica with the kit's cells as drawn

Status: the failure below is in the landed design. The fix was built and
run on single benches, and is not landed. One whole CI run of it (`bash
.ci/run` on a clean clone, nothing else running) was still in its sign-off
phase after 102 minutes, where the landed design's sign-off phase took 80
minutes and its whole run 102 to 111, so the whole run would have run past
CI's 120 minutes; it was stopped there. What that run had printed is under
"The partial CI run".

## Failure

With the kit's standard cells simulated as their drawn layouts (Magic's
extraction, with junction areas and wiring), pfd_dz's REFP replica, four
kit inv_1 with two inv_1 loads, ran 234 ps at tt, 299 ps at slow, 198 ps at
fast and 321 ps at ss, 1.71 V, -40 °C, against 184.5 and 232.7 ps at tt and
slow on the kit's plain netlists. The path that it tracks, from the VCO's
crossing to DIV, ends in the divider's retimer and output inverter, which
are the project's own devices and already carried their junction areas, so
it hardly moved. The sampler's lock point moved toward the charge window's
DN edge, and the UP edge passed half a VCO period at slow and at ss,
1.71 V, -40 °C. The dz bench on the landed circuit with the cells as drawn
(runs i34a/dz_tt, i34a/dz_slow and i34a/dz_fast, schematic):

| Figure (ps) | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| Down edge, up edge from the lock point | -45.1, +142.3 | -54.5, +177.5 | -31.2, +142.9 | -27.3, +205.6 |
| Half-width D | 93.7 | 116.0 | 87.1 | 116.4 |
| Idle margin (helper_idle) | 14.0 | -21.2 | 13.3 | -49.3 |

These agree with the report that raised the fault to within 3.1 ps at tt, slow and
fast; at ss, 1.71 V, -40 °C the report read the DN edge 17 ps nearer and
D 14 ps narrower, on its own deck of pll_analog.

## Cause

Every bench took the kit's cells from the kit's plain SPICE netlists, which
carry no junction areas and no wiring. signoff's `parasitics = "c"` key
reaches only the cells that a bench's deck instantiates itself, not kit
cells inside the project's blocks, so nothing in the configuration asked
for the drawn view. The dz bench and the loop bench's transistor cycles
used the same plain cells, which is why they agreed with each other
(note on the lock point read on pll_analog) and neither showed the fault.

## Fix, built and not landed

1. Every bench simulates the kit's cells as drawn. `make extracted` runs
   `signoff extract` on each kit cell that the blocks and benches
   instantiate (twelve cells, about 2 s), and benches/benches.toml includes
   those netlists in the header, ahead of the blocks. ngspice keeps the first
   definition of a subcircuit and warns of the later one. A test checks that
   the list of included cells is the list of cells instantiated.
2. pfd_dz's replica is built of the project's own standard-threshold
   devices, as the divider's retimer and output inverter are. The kit's
   inv_1 has a high-threshold pull-up, which slows down more than that path
   at ss, 1.71 V, -40 °C.
3. The dz deck starts the detector's four flops cleared. The first run of
   attempt 2 at fast failed: its operating point converged only by true
   gmin stepping, and the first time step at 20 fs did not converge (runs
   i34b/dz_fast). The landed circuit also needed gmin stepping there. The
   start state is not shown to cure that: nodesets on other nodes (the
   top-level nets, or two of the gm pump's) also let the first step
   converge, so the failure may be a numerical accident of the gmin-stepped
   operating point, and the outbuf run that hung at fast may share it.

REFP to REFD was read on a scratch deck (the pulser from a 200 MHz source
through 50 Ω into pfd_dz and helper_cp, with the dz bench's wire loads), and
the window on the dz bench, all with the cells as drawn:

| Attempt | REFP to REFD, tt / slow / fast / slow -40 °C (ps) | Window centre from the lock point (ps) | Idle margin (ps) |
|---|---|---|---|
| Landed: four kit inv_1, two inv_1 loads | 234.2 / 299.5 / 198.5 / 321.5 | +48.6 / +61.5 / +55.9 / +89.1 | 14.0 / -21.2 / 13.3 / -49.3 |
| 1: the same without its loads | 191.3 / 244.1 / 163.0 / 262.8 | not run; from the landed figures, +5 / +6 / +20 / +31 | not run |
| 2: four own inverters, one load on each of the first three nodes | 182.4 / 231.6 / 153.3 / 231.8 | -8.1 / -15.4 / +9.8 / -14.7 | 52.7 / 24.6 / 60.8 / 26.9 |
| 3: as 2, with a smaller load (0.42 and 0.65 um) on the second node | 194.7 / 246.0 / 164.2 / 248.4 | +4.3 / -0.8 / +20.7 / +1.8 | 56.4 / 39.8 / 49.9 / 41.3 |

Attempt 1 kept the kit cells and would have left the lock point about
30 ps from the centre at ss, 1.71 V, -40 °C, so it was not taken to the dz
bench. Attempt 3 is the one built (runs i34d/dz_tt, i34d/dz_slow and i34d/dz_fast;
attempt 2: runs i34b/dz_tt, i34b/dz_slow and i34c/dz_fast). helper_edges
carries the same replica, so that the model bench and the helper_pump bench
still put the PFD at its own lock point; a test checks that the copy equals
pfd_dz's.

## Mismatch

With the cells as drawn, the detector's dfrbp_2 flops take 540 to 660 ps
from clock to Q at slow over eight mismatch samples, against about 345 to
350 ps on the plain netlists (scratch deck of the detector alone, an 80 ps
error, runs i34/pfdmm and i34/pfdmmp; several samples of both missed a
measure, whose window was too short). Each lead pulse's width carries the
difference of two flops' delays, so mismatch moves the window's centre by
tens of picoseconds: eight samples of attempt 2 at slow put the centre from
-74 to +8 ps of the lock point and gave idle margins from -49.6 to 62.3 ps,
and two samples gave no value because the sweep's slide and the helper's
error moved apart. The replica is not the cause: the helper's error at the
lock point stayed within 28.7 to 35.4 ps over those samples.

## The model bench's flag fixture

With the cells as drawn, HELPER_FLAG rises 2.5 to 2.7 ns after the flag
fixture's source edges at slow, and the fixture cleared it 2.4 ns after
each pair, so it read no flag at any pair and the model bench stopped (run
i34d/model_slow). With its pairs a reference period apart and the flag
cleared 3.6 ns after each pair, the model bench at slow gave flag_gap_ps
-2.5 and SLIP trip points +126.9 and -142.6 ps in the partial CI run.

## The partial CI run

Figures printed before the run was stopped (schematic, cells as drawn, the
built fix):

| Figure | tt | slow | fast |
|---|---|---|---|
| dz idle margin (ps) | 56.4 | 39.8 | 49.9 |
| dz idle margin, 8 samples (ps) | 32.7 to 57.7 | 2.7 to 34.0 in six; no value in two (slide and error 105 ps apart; too few strobe edges) | not reached |
| Loop cycles_lock_error_ps | 5.66 | 14.79 | -14.97 |
| Loop ref_spur_dbc | -52.39 | -49.11 | -48.06 |
| Loop power_mw | 14.50 | 12.70 | 16.85 |
| Loop model_error_pct | 2.74 | 20.17 | 14.92 |
| Model flag_gap_ps | -2.5 | -2.5 | -2.5 |
| Model SLIP trip points (ps) | +88.6, -94.3 | +126.9, -142.6 | +112.6, -59.6 |
| Model lock_time_us | 2.43 | 2.59 | 2.11 |

The loop's lock point agrees with the dz bench's to within 0.5 ps at every
corner. One outbuf mismatch run at fast (sample 8) hung in its operating
point until its 30-minute limit ended it, with nothing written. What stands in the way of
landing: the run time of the whole CI with the drawn view, that outbuf
operating point, and the mismatch at slow above.
