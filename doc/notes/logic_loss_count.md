# The loss-of-lock count after a one-period slip

LOSS_FLAGGED_WINDOWS is four. It was two, which read every one-period slip
late in a window as a loss of lock, because the helper's first burst alone
flags two windows there.

## Bursts after a slip

The model bench now runs the slips on the model's sequencer with the corner's
measured gains (see the model document, section on the model bench): one
period each way, at eight delays across a lock window, with the flagged
windows counted on a twin run that never declares a loss. After the slip the
helper pulls the VCO back in a burst of 15 to 22 reference periods. The charge
it leaves on the filter carries the sampler past its lock point, and where the
overshoot passes the flag's trip point on the far side the helper fires again
at once, so the two bursts run into each other.

The table below gives the model on each corner's figures as the model bench
printed them (runs model_tt2, model_slow2 and model_fast1 of this work,
schematic), with today's gm pump and with its gain halved and its charge limit
doubled or quadrupled, the variants of the 4 MHz study. The filter is left as
measured. The second burst is counted in reference periods from the slip, and
the peak error is the sampler's largest error past its old lock point after
the first burst. The slips lost are those of sixteen that lose LOCKED with a
count of three and of four.

| Corner | Pump gain, limit | Crossover | First burst | Second burst from | Flagged windows in a row | Peak error | Slips lost, count 3 / 4 |
|--------|------------------|-----------|-------------|-------------------|--------------------------|------------|-------------------------|
| tt     | as built         | 9.0 MHz   | 16          | 29                | 5                        | 111 ps     | 16 / 8                  |
| tt     | x0.5, x2         | 5.0 MHz   | 16          | 32                | 3                        | 78 ps      | 11 / 0                  |
| tt     | x0.5, x4         | 5.0 MHz   | 16          | none              | 2                        | 57 ps      | 0 / 0                   |
| slow   | as built         | 6.6 MHz   | 15          | 46                | 3                        | 80 ps      | 5 / 0                   |
| slow   | x0.5, x2         | 3.7 MHz   | 15          | none              | 2                        | 59 ps      | 0 / 0                   |
| slow   | x0.5, x4         | 3.7 MHz   | 15          | none              | 2                        | 53 ps      | 0 / 0                   |
| fast   | as built         | 8.4 MHz   | 21          | 26                | 5                        | 110 ps     | 16 / 9                  |
| fast   | x0.5, x2         | 4.5 MHz   | 21          | 25                | 4                        | 96 ps      | 15 / 5                  |
| fast   | x0.5, x4         | 4.5 MHz   | 22          | 27                | 3                        | 73 ps      | 11 / 0                  |

Fast is the corner that sets the count. Its helper offset at the pump's zero
is -22.3 ps, so after a late slip the flag's trip point on the early side is
only 43 ps past the lock point (slip_trip_early_ps), and even the quadrupled
limit leaves an overshoot of 73 ps and a second burst that flags a third
window. A count of four holds every slip at every corner with the limit
quadrupled. With the limit only doubled, fast still loses five slips late in
a window, so the gm pump needs about four times today's 15.4 fC a period at
fast, not twice.

These are model figures on the measured gains with the pump scaled by hand.
The new pump's own gains replace them once its model bench runs at each
corner, and failed_sequences reads the result.
