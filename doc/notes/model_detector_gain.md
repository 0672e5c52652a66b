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

## Cause found

The low gain and the late zero were the sweep's memory. The pump pulse starts
0.15 ns after the hold and the gm pump's mirrors settle over about a
nanosecond, so in a sweep that moves the VCO by 50 ps a period each pulse
still carries the previous period's held voltage. The model bench now
measures the pump on a still tank (`benches/model_pump.sp`), with the sampler,
pulser and pump of the design at the sweep's held common mode (1.31 V at
tt), and reads only the second period of each level. At tt (run model1_tt,
schematic) this gives 0.063 fC/mV, a 16 fC limit and the pump's zero 2.4 ps
from the sampler's, so 99 fC/rad with the 1.58 V amplitude. The transistor
loop's own charge per period near lock agrees within about a quarter (see
the note on the phase step).
