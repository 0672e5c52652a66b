# vco_bands passed a VCO that was dying

At ss, 1.71 V and -40 °C the first core rang down from the bench's kick
instead of oscillating, yet vco_bands still reported every band as met. The
bench read the frequency between 10 and 20 ns, and a decaying ring still has
a period there. It printed the swing too, but no row held it.

Each run is now read in two windows (10 to 14 ns and 16 to 20 ns). A run whose
late swing is under 0.95 of its early swing counts as decaying, which voids the
band figures and sets min_swing_v to zero. min_swing_v is the least peak
differential swing of the late window over every band at both ends of the
VCTRL window.

The same reading showed that a void run set f_low_ghz to zero, which meets its
row (at most 3.12 GHz). A void run now sets it to 99 GHz.

The windows have since moved to 32 to 40 ns and the threshold to 0.98,
because the swing was still settling at 20 ns (see the note on the VCO bias
settling).

The bench now runs each band once, with VCTRL walked down from VDD to 0 V in
seven steps (VDD, 1.4, 1.15, 0.9, 0.65, 0.4 and 0 V). The first step holds for
30 ns so that the AC-coupled bias nodes settle, each later step for 16 ns
with the frequency and swing read over its last 6 ns, and the last step is a
6 ns ramp to 0 V held for 20 ns. The decay test compares the two halves of
the last reading window, 128 to 132 ns and 132 to 136 ns, at the same 0.98.
