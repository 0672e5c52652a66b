# VCO swing read before its bias had settled

The nfet gate and the varactor channels are AC-coupled from the tank and
biased through 20 kOhm, which gave time constants of about 23 ns and 14 ns.
The vco_bands deck read the swing between 16 and 20 ns, while the mean of
the nfet gate was still falling from the step that the kick gave the tank's
common mode. At slow, band 15 and VCTRL 0.4 V the deck read 0.854 V peak
differential, but a 120 ns run of the same point fell to 0.818 V and was
still falling (schematic, a run of that point alone). With the
bias resistors cut to 5 kOhm the same point settled at 0.798 V, under the
0.8 V row.

The gate and varactor bias resistors are now 5 kOhm, which settles the bias
with a time constant of about 12 ns and costs about 2 % of swing through
the added tank loss. The replica resistor was shortened from 7 to 6 squares
of its width. In single-point runs at slow, band 15, VCTRL 0.4 V, 6.3 squares
gave 2.85 mA and 0.82 V, and 5.5 squares gave 2.99 mA and 0.85 V, against
2.73 mA and 0.80 V with 7 squares. With 6 squares vco_bands on the schematic
reads a least swing of 0.829 V at slow and 0.873 V at slow with -40 C. At
fast the largest device voltage went from 1.910 to 1.913 V only, because it
is set by VDD and the ripple that the tank couples onto the band inputs.

vco_bands now runs each point for 40 ns and reads the swing in two windows
from 32 to 40 ns and the frequency from 30 ns on. A run whose late swing is
under 0.98 of its early swing counts as decaying. A settling run loses less
than 0.5 % between the windows. A copy of the core with a replica resistor
43 times longer rang down by 3 % and 14 % at the two VCTRL ends of band 15
and was caught, where the earlier 0.95 threshold would have passed the
first.
