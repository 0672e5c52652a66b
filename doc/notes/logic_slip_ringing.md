# One cycle slip ends in a loss of lock on the model

The logic bench case slip_inside_one_window delays the VCO by one period just
after a lock window opens. On the loop model at its nominal values the helper
pulls the VCO back within 21 reference periods, inside the window, as intended.
The loop then overshoots: the helper's error swings to about -108 ps, past the
80 ps dead zone, and the helper fires again for 52 reference periods, over two
windows in a row. The logic reads that as a loss of lock, so LOCKED falls and
the loop relocks about 160 logic cycles later. The case expects LOCKED to stay
high and fails.

The logic behaves as specified. The second burst comes from the loop: the
helper's pulses leave C1 about 0.1 V high, and the sampler removes that excess
only slowly. The figures come from the model with the fix of the note on the
long preset applied locally. The case stays in as a listed miss until the loop
recovers from a slip without a second helper burst.
