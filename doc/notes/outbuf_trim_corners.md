# Trim step and range spread over the corners

With the trim current injected into the input inverter's own feedback, the
trim step ran from 0.11 to 0.13 % at fast to 0.25 to 0.37 % at slow, so the
step missed its 0.25 % target at slow and the range (about -4.2 to +4.0 %
from code 32) missed its 6 % target at fast. The figures come from the first
outbuf bench runs at the nominal sample and a hand sweep of the codes with the
same deck. The step was set by the input's DC offset against the signal at
the second inverter, and both the VCO swing (0.96 V peak differential at slow,
1.48 V at fast) and the input inverter's gain at 3.2 GHz fall at slow.

The feedback resistor now returns the average of CLK_OUT to the input, so the
trim current sets the output's average through I*R, and the step no longer
depends on how square the first stage's output is. Moving the feedback alone
left a spread of 1.5 between slow and fast, because the loop gain still
follows the swing. The unit current now comes from a long nfet with its gate
at VDD, whose current falls at slow and rises at fast by about the same
factor.

A hand sweep of all 64 codes at the nominal sample, on the schematic, then
gave steps of 0.18 to 0.21 % at tt, 0.17 to 0.21 % at slow and 0.18 to 0.23 %
at fast, monotonic, with at least 6.1 % of range either side of code 32. The
sweep was run with the fixed source at 32 units. It was then cut to 27 units,
which lifts every code by about 1 % and leaves the steps as they were. The
sweep deck was not kept in the repository.
