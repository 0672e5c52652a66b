# Sampler and pump gain at the top level

The model bench at tt (run model_tt2 of the model helper, schematic) fits
the pump's charge per reference period against the sampler's phase at
36 fC/rad, or 7.2 uA/rad at 200 MHz, against the 12.5 uA/rad of the loop
budget. The charge saturates at about 13 fC a period. With the measured
filter and a VCO gain of 79 MHz/V the model's crossover is 2.3 MHz with
59 degrees of margin, not 4 MHz. An earlier run that integrated the charge
over a fixed window read 27 fC/rad, because the varactor's current on VCTRL
spoiled the charge of each period.

The held differential amplitude at the gm inputs is 1.59 V, and a first
version of the bench drove the same sampler and pump from DC tank levels
about a 1.0 V common mode and found 0.10 fC/mV near zero input, close to
the design's gm and pulse width. At the top level the held nodes sit near
1.1 and 1.4 V at the lock point with VCTRL at 0.9 V, so the input pair probably
has little drain headroom there. This cause was not checked by simulation.

In the same sweep the pump's charge crosses zero 34 ps after the held
voltage does. The sweep moves the VCO by about 40 ps each reference period,
so part of this may be memory of the previous period in the pump rather
than a static offset; the offset bench, which searches the zero charge
point at rest, is the figure for the static phase error. The model takes
its lock point at the charge's zero (see the note on the helper's offset at
the pump's zero).
