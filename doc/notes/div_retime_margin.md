# Divider output changed on a retiming edge

The static Johnson counter's output changed 3 ps after a VCOD edge at tt,
because the static flip-flops' clock-to-output delay spreads by about 200 ps
over the corners, so a single VCOD retimer could sample on a transition.

The output is now retimed on the 1.6 GHz clock first and then on VCOD. The
setup margin at the VCOD retimer is at least 91 ps at every corner.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
