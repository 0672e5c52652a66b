# Lowest band too high at the fast corner

Once the wider bank switches added off-state capacitance, the bank's span no
longer reached the bottom of the range at the fast corner (cap low): f_low was
3.113 GHz against the limit of 3.12 GHz, a margin of only 7 MHz.

The LSB was raised from 25 to 28 fF differential and the fixed MIM trimmed to
re-centre the bands. The vco_bands bench on the schematic now gives
f_low = 3.082 GHz at fast.
