# Helper pump up and down currents unequal

The first helper pump gave 0.69 mA up and 0.89 mA down at VCTRL = 0.9 V, from
the drop across the steering switches and channel-length modulation in the
mirrors.

The mirror ratios were set to 23.5 (pfet) and 36 (nfet) of a 40 uA leg. Both
currents are now 0.80 mA at 0.9 V at tt, and 0.70 to 0.81 mA over VCTRL 0.3 to
1.5 V.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
