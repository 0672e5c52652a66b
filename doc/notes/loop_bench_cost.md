# Cost of the loop and spur benches

The whole deck runs at about 1.5 CPU s a simulated nanosecond at every
corner, with the time step held at its 6 ps limit throughout. The cost of
each bench is therefore close to the simulated time of its runs, plus about
13 s for each operating point that ngspice reaches by stepping.

## Where the time goes

The table gives the minutes of each step in the loop bench at fast and slow
and the spur bench at fast, read from the file times of the run folders. The
runs had 98 to 100 % of one CPU.

| Step                          | Simulated   | Loop, fast | Loop, slow | Spur, fast |
|-------------------------------|-------------|-----------:|-----------:|-----------:|
| Band probe, five points       | 75 ns       |        3.2 |        1.9 |        3.1 |
| Settling free run             | 200 ns      |        4.7 |        4.0 |        4.5 |
| Two release runs              | 8 ns        |        0.3 |        0.2 |        0.3 |
| Free run at the lock point    | 60 ns       |        1.3 |        1.4 |        1.3 |
| Closed loop                   | 180–655 ns  |       11.8 |       15.5 |        4.8 |
| Transistor part in all        |             |       21.3 |       23.0 |       14.0 |

The closed loop of the loop bench runs 60 ns before its pumps are enabled,
then until the phase has stayed within 1 ps for the 40 measured cycles, which
took 470 ns at fast, 480 ns at tt and 655 ns at slow. The 40 cycles alone are
200 ns, or 5 minutes.

## What was cut

- Each operating point is now guided by the last converged one (see the
  note on the fast preset run), so it mostly converges without stepping.
- The spur is read over the last 10 reference cycles instead of 20. Over the
  same runs, the last 10, 15 and 20 cycles gave figures within 0.4 dB of each
  other at every corner, and the spur runs now end 45 to 175 ns sooner.
- The closed loop pauses every two reference cycles instead of five and
  writes only the tank voltage at each pause, so it stops closer to the
  moment it has settled.

The spur bench went from 14 to 19 CPU minutes a corner down to 11 to 14, and
the transistor part of the loop bench from 23 to 27 down to about 21 to 23.

## What is left

The loop bench's transistor part cannot reach 12 minutes while it measures
40 cycles after the phase has settled within 1 ps, since its closed loop
alone costs 12 to 16 minutes. The settling free run of 200 ns is set by the
VCO's AC-coupled nodes, which settle with time constants of 20 to 55 ns.
Runs that start before they settle drift by tens of ppm a nanosecond and
the loop chases them. A shorter run with an Aitken extrapolation of the
nodes' means was checked on earlier 200 ns runs. Stopped at 120 to 140 ns,
it missed the means of the 200 ns runs by up to 10 mV and the frequency by up
to 160 ppm, so it was not taken.

Enabling the spur run's pumps at 40 ns instead of 60 ns would save 40 ns in
the free run at the lock point and in the closed loop. In trial runs at tt and
slow the free run then measured a drift of -69 and -39 ppm over its window,
against -24 and -14 ppm at 60 ns, and the tt run had not settled 70 ns after
the enable. It was not taken.

The spur found in the loop bench's own last 10 cycles equals the spur
bench's figure to within 0.05 dB at fast and slow, as both read the same
locked state.

## The comparison's gain set

The comparison in lock now takes the model bench's own gain set at the
corner, measured by the model bench's fixtures on the loop bench's band
(design review case Z6). Those fixtures cost about 13 to 14 CPU minutes a
corner, and run in a process of their own from the band probe on, beside the
presets, the settling run and the transistor cycles. The bench then took
38.7, 39.0 and 41.2 CPU minutes and 29.8, 28.8 and 31.0 minutes of wall time
at tt, slow and fast (runs lead/loop_tt, lead/loop_slow and lead/loop_fast,
with other runs on the machine), so its time-out went from 60 to 70 minutes
to keep half in hand. The model bench took 18.8 to 19.7 CPU minutes and up to
24.4 minutes of wall time a corner in the same set of runs, and its time-out
went from 30 to 50 minutes.

## Time-out under the whole sign-off

In the first CI run of the work on the helper's charge window the loop
bench passed its 70 minutes at all three corners before its model
comparison and printed nothing. Its settling runs had settled at 587 to
647 ns, as before, but every bench of the run shared the eight cores with a
model-bench process run by hand beside it, and the dz bench's heavier
sweep and its run at slow and -40 °C ran at the same time. The single-bench
run i27/loop_fast of that work, with seven other runs on the machine, took
80 CPU minutes and 65 minutes of wall time. The time-out is now 90 minutes.

