# VCO swing under 0.8 V at the slow corner

With a 140 ohm tail resistor the core current fell to 1.7 mA at the slow
corner and the swing in band 8 to 0.75 V peak differential, below the 0.8 V
that the sampler's gain assumes.

The tail resistor was cut to 93 ohm (2.4 mA at tt). Band 8 at slow now swings
0.92 V peak differential in the vco_bands bench on the schematic.
