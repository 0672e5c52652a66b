# The flag fixture's time step collapsed on a clear edge

With the flag set from copies of the helper pump's input chains, the model
bench's flag fixture stopped with "Timestep too small" at 248.4 ns at tt and
at slow and -40 C (runs pump2/model_tt and pump2/model_cold of the work on the
acquisition, schematic). It ran through at slow. The fixture then ran all 103
pairs in one 422 ns transient at a 5 ps step.

## Cause

The collapse came on the rising edge of FLAG_CLR after the pair at -97.5 ps
of error, with every node of pfd_dz at its rail (debug run flagtry/dbg, all
pfd_dz nodes written up to 248.39 ns). The node that ngspice blamed changed
from run to run (the FLAG_CLR and DIV sources, a node of the helper pump, a
body diode). The same deck failed without KLU, with Gear integration, with a
1 kOhm resistor in series with FLAG_CLR, with a 1 ps print step and with a
slower clear edge. With a 4 ps step it failed earlier, at 36.4 ns, again on a
clear edge. A deck holding only the pairs about 248 ns ran through. Every
clear edge sat on the 5 ps step grid, and moving all of them 1.3 ps off the
grid let the whole 422 ns run finish at tt (run flagtry/va). The cause inside
ngspice was not found.

## Fix

The clear edges sit 1.3 ps off the step grid. The fixture also runs in two
transients: 10 ps steps of error from 40 to 300 ps on each side, then 2.5 ps
steps inside each 10 ps interval where a pulse, the flag or the pump's first
charge shows. That keeps the 2.5 ps resolution where the flag_gap row reads
it, covers the later trip points of the re-centred dead zone, and cuts the
fixture from 103 pairs to 55 and at most 19.
