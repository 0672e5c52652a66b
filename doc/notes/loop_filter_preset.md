# Preset of VCTRL took over 7 us

A standard-threshold transmission gate is nearly off with both ends near
VMID, so the preset of VCTRL from 1.5 V took more than 7 us at tt.

The preset gate is a low-threshold nfet with a standard pfet, both w = 2 um,
l = 0.5 um. The preset now settles within 5 mV in 3.2 us at tt (4.7 us slow)
with a few pA of off leakage.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
