# One cycle slip ends in a loss of lock on the model

The logic bench case slip_inside_one_window delays the VCO by one period just
after a lock window opens. On the loop model at its nominal values the helper
pulls the VCO back within 21 reference periods, inside the window, as intended.
The loop then overshoots: the helper's error swings to -112 ps, past the
80 ps dead zone, and after 29 quiet periods the helper fires again for 52, over two
windows in a row. The logic reads that as a loss of lock and LOCKED falls. The
case expects LOCKED to stay high and fails.

The logic behaves as specified. The second burst comes from the loop's own
response: the helper's pulses leave VCTRL up to 0.096 V above its locked value,
and the VCO runs ahead until the helper fires the other way. The figures come
from the model alone at its nominal values in band 8, with the fix of the note
on the long preset applied locally. The case stays in as a listed miss until the
loop recovers from a slip without a second helper burst.

The same failure on the design's tt gains, with its cause in the sampler pump's
charge limit, is in the note on the slip and the sampler's slew.
