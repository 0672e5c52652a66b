# Preamplifier tail in triode

The preamplifier's tail node sat at 0.18 V, in triode, because the input
pair's gate-source voltage is about 0.72 V at VMID.

The input pair is now low-threshold, with a w = 4 um bias diode and tail.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
