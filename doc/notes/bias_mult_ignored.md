# Beta-multiplier current near zero

The first beta-multiplier settled at about 0.5 uA and barely followed its
resistor. The 4:1 device ratio had been written with mult= on the kit's
MOSFETs, which ngspice ignores on these subcircuits without a warning, so the
ratio was really 1:1.

Ratioed devices are now written with m=, and the bias gives 20.0 uA on each
output at tt (20.2 uA slow, 20.4 uA fast) in a hand bench on the schematic.

The beta multiplier has since been replaced by a PTAT and CTAT reference,
because its current spread from 13.4 to 33.0 uA at the crossings. The note
"Bias reference tolerant of the resistor corners" describes it.
