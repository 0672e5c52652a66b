# REF_IN-to-hold delay moves with the reference duty

## Cause

ref_buf's first stage is an inverter biased at its own trip point through a
100 kΩ feedback resistor, with REF_IN coupled in through 0.8 pF. At the
steady state the resistor carries no mean current, so the input's mean
equals the inverter output's mean, which follows the duty. At 40 % duty the
input sits higher and the rising edge of REF_IN crosses the trip point
sooner, and at 60 % later. The coupling settles with a time constant near
80 ns, so a bench that starts the reference from its mean level reads the
delay before the input has moved. Such a start read shifts of -12.0 and
+15.0 ps at 40 and 60 % at tt (run new2_tt), against -19.2 and +27.6 ps
settled. Case W10 of the design review gave -15 and +23 ps at slow.

## Fix

The offset bench now runs a deck of three copies of ref_buf at 40, 50 and
60 % duty, each REFB loaded by the pulser's input inverter and 10 fF. A
first run of 11 ns reads the mean difference between the first stage's
output and input over the second reference cycle, and each reference's
starting level is moved by it. The second run reads REFB's third rising
edge. The pulser fires on REFB's rising edge alone, and with the pulsers in
place the strobe moved with REFB within 0.2 ps at tt (hand run of the deck
of run new1_tt). The bench prints the shifts (duty_shift_40_ps,
duty_shift_60_ps) and adds them to hold_delay_ps (hold_delay_duty40_ps,
hold_delay_duty60_ps). What is left of the difference after the move is
printed as duty_gap, under 19 mV. A hand run of 800 ns at slow, which
settles the coupling fully, gave shifts within 1.1 ps of the bench's.

The first version of the deck repeated its first run, because `reset`
followed by `run` did not take up the new levels set by alterparam. The
second run is now started with `tran`.

## Results

The delays below are nominal, on the schematic, from the offset runs m2_tt,
m2_slow and m2_fast.

| Figure                         | tt     | slow    | fast   |
|--------------------------------|--------|---------|--------|
| hold_delay_ps, 50 % duty       | 755.2  | 977.8   | 578.0  |
| shift at 40 % duty, ps         | -19.2  | -22.7   | -18.2  |
| shift at 60 % duty, ps         | +27.6  | +38.4   | +21.4  |
| hold_delay_duty40_ps           | 736.0  | 955.1   | 559.8  |
| hold_delay_duty60_ps           | 782.7  | 1016.2  | 599.4  |

Between 40 and 60 % duty the delay spreads over 61 ps at slow. The detector
deck's own 50 % reference still starts from its mean level. The duty deck's
first run found that start 27 mV from the steady state at tt, worth about a
ps of hold_delay_ps.
