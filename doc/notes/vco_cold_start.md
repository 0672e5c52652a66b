# VCO did not start at slow and cold

With both gates of the cross-coupled pair tied to the tank, the pfet and the
LVT nfet sat as two diodes in series with the tail resistor. At ss, 1.71 V and
-40 °C their thresholds are 0.91 V and 0.66 V, so an operating point of the
core with its coil drew 0.42 mA and the core rang down from the kick. The
same stack also made the current swing widely between the other corners.

The nfet gate is now AC-coupled from VCO_P through a MIM and biased from a
replica (one finger of the nfet over 16 times the tail resistor) that is fed
from VDD through a res_high_po. Only the LVT threshold is left in the stack,
and the tail resistor still carries the full current, so the core stays in
current-limited operation.

With the later 5 kOhm bias resistors and the replica at 6 squares, vco_bands
on the schematic at ss, 1.71 V and -40 °C holds every band at both VCTRL
window ends, with a least steady swing of 0.873 V peak differential (band 15,
VCTRL 0.4 V) and 2.53 mA in band 3 at VCTRL 0.9 V.
