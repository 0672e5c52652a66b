# Sampler and pump gain at the top level

The model bench at tt (run model_tt, schematic) fits the pump's charge per
reference period against the sampler's phase at 27 fC/rad, or 5.4 uA/rad at
200 MHz, against the 12.5 uA/rad of the loop budget. With the measured filter
and a VCO gain of 72 MHz/V this puts the model's crossover at 1.7 MHz with
53 degrees of margin, not 4 MHz. The charge saturates at about 16 fC a period.

The held differential amplitude at the gm inputs is 1.48 V, and a first
version of the bench drove the same sampler and pump from DC tank levels
about a 1.0 V common mode and found 0.10 fC/mV near zero input, close to
the design's gm and pulse width. At the top level the held nodes sit near
1.1 and 1.4 V at the lock point with VCTRL at 0.9 V, so the input pair probably
has little drain headroom there. This cause was not checked by simulation.
The bench now fits the charge at the top level, and the gm pump's owner has
the figures for a fix.
