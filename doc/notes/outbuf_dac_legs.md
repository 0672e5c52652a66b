# Trim DAC legs off ratio and non-monotonic steps

A DAC leg drawn as w=32 with nf=32 gave 22 % more current than 32 unit
devices, because the large total width falls in another model bin. With the
legs' switched drains on the AC input node, the trim steps also ran from 0.05
to 0.33 % at slow and broke at every major carry, because their capacitance
changed the input swing with the code.

Ratioed legs are m= copies of one unit device, and the trim current is
injected at a tap of the split feedback resistor, decoupled by an 8 x 8 um
MIM. The trim is monotonic at all three corners, with steps of 0.16 to 0.18 %
at tt and at most 0.253 % at slow (hand bench on the schematic), just over
the 0.25 % target there.
