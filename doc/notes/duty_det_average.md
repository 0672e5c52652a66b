# Detector average below the crossing duty

The RC average sat 0.57 % of duty below the duty measured at VDD/2, because
CLK_OUT's rise and fall had unequal shapes with an output pfet-to-nfet ratio
of 2.

The output stage is now a 42 um pfet against a 12 um nfet, and the average
agrees with the crossing duty within 0.12 %.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
