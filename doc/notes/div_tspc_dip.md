# TSPC retimer output dipped at every clock rise

The retimer outputs of div16 dipped to 0.46 V and 0.81 V at every clock rise,
because the 9-transistor TSPC output stack conducted before the second-stage
node had discharged.

The evaluate stack was widened to 2 um, the middle retimer's output stack
narrowed to 0.6 um and its pull-up widened to 1.5 um. The lowest dip is now
1.1 V at tt.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
