# The REFP replica with the kit's cells as drawn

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
1.71 V, -40 °C. The dz bench on the earlier circuit with the cells as drawn
(runs i34a/dz_tt, i34a/dz_slow and i34a/dz_fast, schematic):

| Figure (ps) | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| Down edge, up edge from the lock point | -45.1, +142.3 | -54.5, +177.5 | -31.2, +142.9 | -27.3, +205.6 |
| Half-width D | 93.7 | 116.0 | 87.1 | 116.4 |
| Idle margin (helper_idle) | 14.0 | -21.2 | 13.3 | -49.3 |

These agree with the report that raised the fault to within 3.1 ps at tt,
slow and fast; at ss, 1.71 V, -40 °C the report read the DN edge 17 ps
nearer and D 14 ps narrower, on its own deck of pll_analog.

## Cause

Every bench took the kit's cells from the kit's plain SPICE netlists, which
carry no junction areas and no wiring. signoff's `parasitics = "c"` key
reaches only the cells that a bench's deck instantiates itself, not kit
cells inside the project's blocks, so nothing in the configuration asked
for the drawn view. The dz bench and the loop bench's transistor cycles
used the same plain cells, which is why they agreed with each other
(note on the lock point read on pll_analog) and neither showed the fault.

## Fix

1. The dz bench takes the kit's cells as drawn. `make extracted` runs
   `signoff extract` on each kit cell that the blocks instantiate (twelve
   cells, about 2 s). The bench is a command, `benches/dz_bench.py`, that
   writes the deck `benches/dz.sp` behind signoff's header, the extracted
   cells and the blocks' netlist, in that order: ngspice keeps the first
   definition of a subcircuit and warns of the later one. A [spice] include
   would have put the drawn cells into every bench; a first whole CI run
   with them there was still in its sign-off phase after 102 minutes (the
   loop bench at tt took 101 CPU minutes against 48.8), so the other
   benches keep the plain netlists, and the pending row kit_cells_as_drawn
   names them.
2. pfd_dz's replica is built of the project's own standard-threshold
   devices, as the divider's retimer and output inverter are. The kit's
   inv_1 has a high-threshold pull-up, which slows down more than that path
   at ss, 1.71 V, -40 °C. helper_edges carries the same replica, so that the
   model bench and the helper_pump bench still put the PFD at its own lock
   point; a test checks that the copy equals pfd_dz's.
3. The dz deck starts the detector's four flops cleared. With the drawn
   cells, the first run of attempt 2 at fast converged in its operating
   point only by true gmin stepping, and the first time step at 20 fs did
   not converge (run i34b/dz_fast). The start state is not shown to cure
   that: nodesets on other nodes also let the first step converge.
4. The two [[fault]] entries replica_kit_cells and replica_kit_cells_cold
   plant the kit replica back (tests/faults/replica_kit_cells.patch) and
   must fail helper_idle and helper_idle_cold.

REFP to REFD was read on a scratch deck (the pulser from a 200 MHz source
through 50 Ω into pfd_dz and helper_cp, with the dz bench's wire loads), and
the window on the dz bench, all with the cells as drawn:

| Attempt | REFP to REFD, tt / slow / fast / slow -40 °C (ps) | Window centre from the lock point (ps) | Idle margin (ps) |
|---|---|---|---|
| Earlier circuit: four kit inv_1, two inv_1 loads | 234.2 / 299.5 / 198.5 / 321.5 | +48.6 / +61.5 / +55.9 / +89.1 | 14.0 / -21.2 / 13.3 / -49.3 |
| 1: the same without its loads | 191.3 / 244.1 / 163.0 / 262.8 | not run; from the earlier figures, +5 / +6 / +20 / +31 | not run |
| 2: four own inverters, one load on each of the first three nodes | 182.4 / 231.6 / 153.3 / 231.8 | -8.1 / -15.4 / +9.8 / -14.7 | 52.7 / 24.6 / 60.8 / 26.9 |
| 3: as 2, with a smaller load (0.42 and 0.65 um) on the second node | 194.7 / 246.0 / 164.2 / 248.4 | +4.3 / -0.8 / +20.7 / +1.8 | 56.4 / 39.8 / 49.9 / 41.3 |

Attempt 1 kept the kit cells and would have left the lock point about
30 ps from the centre at ss, 1.71 V, -40 °C, so it was not taken to the dz
bench. Attempt 3 is the one built (runs i34d/dz_* of the first work on the
fault, and again, with the dz bench as a command, runs r38a/dz_tt,
r38a/dz_slow, r38a/dz_fast and r38a/dz_cold, the same figures to 0.01 ps).
With the operating-point settings below, the CI run of the work on the
replica gives idle margins of 55.81 / 39.16 / 50.65 / 41.38 ps and the window
centre from the lock point +5.1 / -0.8 / +19.8 / +1.8 ps.

On the plain netlists the loop bench, with the built replica, reads the
lock point at a helper error of 8.15 / 17.55 / -12.16 ps at tt / slow / fast
(cycles_lock_error_ps, CI run of the work on the replica), where the dz
bench with the cells as drawn reads 5.86 / 14.91 / -14.45 ps.

## Mismatch at slow

helper_idle_mismatch at slow, eight samples with the cells as drawn (CI run
of the work on the replica, schematic): 2.66, 7.97, 9.76, 11.00, 24.92 and
32.19 ps in six samples (run r38a/dzmm_slow, before the operating-point
settings: 2.69 to 33.99 ps). Two samples give no value, and the cause is
not the replica but the divider:

- In sample 1 the divider's delay, from the VCO's crossing to DIV, wanders
  from 259 to 366 ps over the sweep (248 to 252 ps, within 2 ps in each, in
  the nominal run and in samples 2 and 4), so the sweep's bisection never
  closes on the DND edge and the slide and the helper's error move 105 ps
  apart.
- In sample 5 the helper's error moves 381 ps between the sweep's first two
  cycles, about a VCO period more than the planned 80 ps step, so UP charge
  appears where DND
  charge was expected and the sweep stops after two cycles.

A rerun of both samples that saved the divider's nodes (scratch runs
dzdiv_1 and dzdiv_5, the same decks and seeds) shows why: the Johnson
counter's q2, from a kit dfxtp_1, now reaches the clk2 retimer only 87 to
116 ps before clk2 rises (257 ps on the kit's plain netlists, nominal slow,
scratch runs dp_slow_plain and dp_slow), and the retimer's output qm then
comes 14 to 457 ps after clk2 where it should come at a fixed delay, so the
VCOD retimer's setup falls to 12 ps and DIV slips. The drawn dfxtp_1 is
about 175 ps slower at slow than its plain netlist. The divider is not
changed in this work; the pending row helper_idle_mismatch states these
samples.

## Operating point at fast

With the cells as drawn, two of the eight mismatch samples at fast gave no
value in the first run of the dz bench as a command (run r38a/dzmm_fast):
in sample 5 dynamic gmin, true gmin and source stepping all failed in the
operating point, and sample 2 was still in its operating point after 24
minutes. Raising the iteration limit of the operating point (itl1 = 1000),
or the counts of gmin and source steps (100 each), did not converge sample 5
(scratch runs op5_*). A shunt of 1 TΩ from every node to ground (rshunt)
let true gmin stepping converge in both samples, but the nominal run at
fast then failed its first time step at the bias block's PNP (scratch run
rs_fast). With the shunt, up to 50 iterations a time point (itl4) and the
bias block's nodes started at their values of the nominal run at fast, the
nominal run and sample 5 passed their first time steps (scratch runs
rs5_*), and samples 2 and 5 gave 41.62 and 70.84 ps. The dz deck carries
those three settings. In the CI run of the work on the replica they moved
the failure to other samples: the operating point of samples 3 and 6 failed
in every stepping, and sample 4 ran until the bench's 30-minute limit, so
three of eight samples at fast give no value (the other five 41.62 to
70.84 ps). The pending row helper_idle_mismatch states them.
