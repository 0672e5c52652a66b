# Helper dead zone from the charge window

The rows dead_zone and helper_idle read D and o from the dz bench. D was the
zero of a line fitted to the UPD and DND widths of pfd_dz, which leaves out
both the narrowest pulse that the PFD passes and the width that helper_cp
swallows (see the notes on the helper's quiet zone and on the lost width).
The bench now reads D from the charge that helper_cp moves into VCTRL.

## 1. Definition

A zero-volt source, vhelper, stands between helper_cp's VCTRL pin and the
held node, and its current is written with the other vectors. The charge of
a cycle is that current integrated over the reference period centred on the
cycle's hold, the window of the UPD and DND widths, positive into VCTRL for
UP. A cycle moving less than 4 fC either way is quiet. The quiet cycles moved
under 0.3 fC at every corner.

Sorted by slide (the VCO's phase at the launching edge, 0 at the sampler's
lock point), every DND-charged cycle must lie below every UP-charged one,
with quiet cycles between. Each edge lies between the innermost charged
cycle of its side and the quiet cycle next to it, where |charge| reaches
4 fC, by linear interpolation in |charge|. D is half the distance between
the edges, and o = wrap(-centre) as before. The post script prints the edges
and the centre on the slide axis, shifted by whole VCO periods so that the
centre lies within half a period of 0, and the helper errors (DIV less REFD,
both at VDD/2) at the two edges, interpolated by the same shares.

The script fails where a side has no charged cycle, no cycle is quiet, a
charge has the wrong sign for its side, the quiet and charged cycles of an
edge lie more than 12 ps apart, the sweep has under 8 cycles, a value is not
finite, or the slide and the helper error move more than 60 ps apart (a slide
unwrapped across a slipped VCO period).

The first UPD and DND pulses (the least slide with a UPD pulse and the
greatest with a DND pulse) and the narrowest pulse are still printed. The
sweep crosses the PFD's own edges in steps of 80 ps, so these are only as
fine as that step. The line fit, dead_zone() in measure.deadzone, stays for
the model bench, which still reads its D by it; the two D now differ in
definition (about 45 against 129 ps at tt).

## 2. Sweep

The first cycle has DIV about 320 ps ahead of REFD, as before, and the first
two cycles step by 80 ps. From the second cycle on, each cycle is read in its
low half (charge, and DIV less REFD from meas), and the next REFB edge is
placed for the next target error:

1. DND side: steps of 80 ps until a cycle is quiet (outward, at most three
   steps, if the first is already quiet).
2. The innermost charged and outermost quiet cycles bracket the edge, and
   each cycle halves the bracket until it is under 6 ps (four cycles from
   80 ps).
3. A jump of 120 ps past the quiet end, then 80 ps steps until the helper
   pulls up. A jump onto a charged cycle is bracketed from the DND side's
   quiet end.
4. The UP edge is halved as in 2, and the run goes on to 0.9 of the last
   period so that the last cycle's window is whole.

A first version planned the steps from sixteen VCO periods alone and slid
40 ps, then 5 ps across each edge (run dzq_try1_slow). DIV moved 2 to 9 ps a
cycle less than planned, as the VCO kept drifting, so the fine steps of +10
and +5 ps landed at +3 and -2 ps and the DND edge was left 22.6 ps wide; the
post script failed on it. The deck therefore reads each cycle's error and
adds the last cycle's shortfall to the next step. That version also took 20
search cycles at slow against 14 now.

No step exceeds 130 ps either way, so that the slide moves by under half a
VCO period a cycle, and the search stops after 24 cycles. A wrong-signed
charge, a failed measure or the cycle limit ends the sweep, and the post
script then fails on the missing or unresolved edge.

## 3. Results

Runs dzq_tt, dzq_slow and dzq_fast (`signoff sim signoff/todsspll.toml dz
--corner C -j 1 --samples 0`, schematic, nominal, no mismatch samples).
Slides and errors in ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| dead_zone_ps | 128.65 | 163.99 | 113.69 |
| window_centre_ps | -12.09 | -21.75 | 8.65 |
| window_down_edge_ps, window_up_edge_ps | -140.74, 116.56 | -185.74, 142.24 | -105.04, 122.34 |
| offset_ps | 12.09 | 21.75 | -8.65 |
| idle_margin_ps | 15.51 | -29.49 | 33.91 |
| helper_error_down_edge_ps, helper_error_up_edge_ps | -126.82, 130.02 | -158.65, 167.49 | -116.09, 110.89 |
| first_down_pulse_ps, first_up_pulse_ps | -123.62, 100.82 | -145.36, 135.20 | -96.46, 119.03 |
| min_pulse_ps | 43.25 | 61.98 | 49.43 |
| edge_bracket_ps | 5.76 | 5.47 | 4.85 |
| sweep_cycles, axis_spread_ps | 14, 2.71 | 15, 5.34 | 14, 2.98 |

At slow the window is 326 ps wide in helper error, more than a VCO period,
so the rows dead_zone (at most 156 ps) and helper_idle (at least 0) miss
there. This is the quiet zone of the note on the helper's quiet zone,
measured directly. The fitted D of the former bench was 45.0, 66.9 and
42.2 ps at tt, slow and fast.

At the edges, the quiet cycle carried a DND pulse of 86, 121 and 69 ps and
a UPD pulse of 68, 96 and 49 ps at tt, slow and fast, and the charged cycle
moved 6 to 36 fC. Beyond it the charge grew by 1 to 5 fC per ps of error
near the edge and by about 1.2 fC per ps further out.

## 4. Cost

The machine was shared with other work, and one deck's CPU time moved by up
to a factor of two between runs (the former deck took 240 and 118 CPU s at
slow, the new one 246 and 130). The ngspice work was therefore counted on
copies of the runs' decks with `rusage all` added, run by ngspice directly
(folder /tmp/cost, not kept), and the CPU time of each signoff run was read
beside a run of the former deck started at the same moment (runs orig_tt,
orig2_slow and orig_fast of a copy of the former commit).

| Corner | simulated ns, former and new | transient iterations, former and new | ratio | CPU s side by side, former and new |
|---|---|---|---|---|
| tt | 84.1, 94.5 | 54300, 61056 | 1.12 | 190.7, 251.1 |
| slow | 98.9, 108.8 | 60879, 67203 | 1.10 | 242.4, 246.1 |
| fast | 81.1, 91.7 | 55258, 62619 | 1.13 | 192.3, 209.2 |

The run dzq_slow itself took 130.4 CPU s on a quieter machine.

## 5. Not done

The mismatch row helper_idle_mismatch (eight samples at three corners) was
not run. The pending list was not changed: the rows dead_zone and
helper_idle miss at slow on the present circuit.
