# Sampler's lock point against the helper's window, read on pll_analog

The cause of the difference was found later: the report simulated the
kit's standard cells as drawn, and every run below took them from the kit's
plain netlists. The note on the replica with the kit's cells as drawn gives
the cause and the fix; the figures below are those of the plain cells and of
the earlier replica.

A reading of pll_analog on its own deck reported that the sampler locks at a
helper error (DIV less pfd_dz's REFD) of -33, -40 and -48 ps at tt, slow and
fast and -62 ps at ss, 1.71 V, -40 °C, with a REFP-to-REFD replica of 234 ps
at tt and 300 ps at slow. On those figures the charge window's UP edge lay
180 ps from the lock point at slow, and the dz bench, which puts the lock
point at +14 and +26 ps of helper error at tt and slow, read the idle
margins far too well. That deck was not in the repository and was not run
here. The runs below, all on the schematic of the landed circuit, did not
reproduce it, and nothing in the circuit was changed.

## Runs

1. The dz bench at tt, slow and fast, and at ss, 1.71 V, -40 °C (runs
   i31/dz_tt, i31/dz_slow and i31/dz_fast). Its post now prints
   lock_error_ps, the helper's error where the hold meets the VCO's rising
   crossing, from each cycle's error less its phase at the hold. That
   difference stayed within 3.5 ps over each sweep, while the hold moved
   across more than a VCO period.
2. A scratch deck of pll_analog whole, with ref_buf driven from a 200 MHz
   source through 50 Ω, SSPD_EN low, FLL_EN high, VCTRL forced at the dz
   bench's level and the band it picks (runs i31/lp_tt and i31/lp_slow).
   Five cycles each, the VCO sliding by 5 to 17 ps a cycle.
3. The same deck with a 0 V ammeter on helper_cp's output and the reference
   set 10 ps short of sixteen VCO periods (run i31/lps_slow). The VCO was
   still settling after the band change and slid the other way, so the run
   covered 35 cycles on the DND side of the window only and gave no edge.
4. The dz bench's deck and post with its blocks replaced by pll_analog
   whole, a 0 V ammeter on helper_cp's output as in run 3, and the
   reference through ref_buf (runs i31/dztop_tt, i31/dztop_slow,
   i31/dztop_fast and i31/dztop_cold). SSPD_EN is high, as in the dz bench.
5. The loop bench at tt (run i31/loop_tt): the transistor cycles, the whole
   deck with both pumps on, held at the settling run's lock point. That run
   saves no REFD, so the error was taken from REFP plus the replica delay of
   run 2 at tt.

| Figure (ps) | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| REFP to REFD, pll_analog (run 2) | 184.7 | 232.8 | not run | not run |
| REFP to REFD, dz bench | 184.5 | 232.8 | 159.2 | 247.2 |
| Helper's error at the lock point, dz bench (lock_error_ps) | 13.5 | 25.1 | -11.7 | 13.2 |
| The same, pll_analog, five cycles (run 2) | 14.4 to 15.0 | 29.9 to 32.8 | not run | not run |
| The same, pll_analog, 35 cycles (run 3) | not run | 25.7 to 27.7 | not run | not run |
| The same, pll_analog with the dz bench's sweep (run 4) | 13.4 | 25.0 | -11.9 | 13.4 |
| The same, transistor loop at its lock (run 5) | 13.1 | not run | not run | not run |
| The same, transistor loop at its lock, REFD saved (CI run of this work) | 13.10 | 24.83 | -11.96 | not run |
| Reported from the other deck | -33.1 | -39.9 | -48.4 | -62.1 |

The lock point of pll_analog and of the closed loop lies where the dz bench
puts it: within 0.4 ps at tt in the closed loop, within 0.3 ps at every
corner with the same sweep on pll_analog, and within 8 ps in the short runs
2 and 3, whose VCO was still settling. The replica delay given
with the report is 27 % longer than the one measured here at both corners,
and that difference alone (49 ps at tt, 67 ps at slow) accounts for the
report's lock point to within 3 ps. Its cause on the other deck was not
found.

The decks of runs 2 to 4 were scratch copies and are not kept. Run 4 is
benches/dz.sp with its blocks, bias and REFB source replaced by one
pll_analog instance, REF_IN driven through 50 Ω, and a copy of pll_analog
whose helper_cp output reaches VCTRL through a 0 V source.

## Window from the lock point

The dz bench's edges of the zero-charge window, from the lock point, in ps
of VCO phase (lock_down_edge_ps and lock_up_edge_ps, runs of item 1):

| Corner | DN edge | UP edge | Half-width | Idle margin |
|---|---|---|---|---|
| tt | -84.7 | +78.1 | 81.4 | 71.6 |
| slow | -112.2 | +91.5 | 101.5 | 44.2 |
| fast | -58.2 | +92.0 | 75.2 | 58.2 |
| slow, -40 °C | -95.1 | +113.9 | 102.9 | 45.3 |

The same figures on pll_analog whole (runs of item 4):

| Corner | DN edge | UP edge | Half-width | Idle margin |
|---|---|---|---|---|
| tt | -84.8 | +79.9 | 82.3 | 71.5 |
| slow | -110.6 | +91.1 | 100.4 | 45.7 |
| fast | -55.9 | +92.3 | 73.7 | 55.5 |
| slow, -40 °C | -96.6 | +113.8 | 103.7 | 45.2 |

Both edges lie within 156 ps of the lock point at every corner, the farther
one by 42 ps or more, so helper_idle does not fail at slow on the present
circuit. The report's edges were also wider in helper error: its UP edge lay
9 to 24 ps later than the dz bench's. On pll_analog the half-width reads
within 1.5 ps of the dz bench's, so that was not reproduced either.

## What stands

- The dz bench prints lock_error_ps and both edges from the lock point.
- Row helper_idle_cold judges the idle margin at ss, 1.71 V, -40 °C
  (45.3 ps) on the dz bench's cold run, which row dead_zone_cold already
  makes.
- The loop bench's transistor cycles save REFD and print the helper's error
  in the held cycles, the hold's lag and their difference
  (cycles_lock_error_ps), the same figure as the dz bench's, at every corner
  of the sign-off run.
