# Held common mode fell by 0.12 to 0.23 V

The nfet channel charge of the sampling gates dropped the held common mode of
VS_P and VS_N by 0.12 to 0.23 V at turn-off. Through the pump's common-mode
rejection that became a 68 mV offset at the fast corner, about 3.8 ps of
static phase error.

A half-width nfet on each hold node, driven in antiphase, takes back that
charge.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
