# Comparator held its previous decision

The clocked comparator kept its previous decision against inputs of +-2 mV. A
NAND set-reset latch hung straight on the clocked latch's outputs loaded them
according to its own state.

Matched isolating inverters now drive a NOR latch. Steps of +-0.1 % duty
(about 2 mV at the averaged node) are decided correctly at all three corners,
for both CHOP values and from both latch states.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
