# No UPD at any skew

UPD never appeared in the first PFD, even at large skew, because the nor2_1
lead detector rose too slowly to reach its threshold within the 80 ps pulses
that leave the shrinker.

The lead detector is now a nand2_2 of UP with the inverted DN, active low.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
