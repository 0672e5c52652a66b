# Reference buffer edges too slow

With three stages the reference buffer gave 83 ps edges at REFB, against the
40 ps target, from too little taper.

The buffer now has four stages (2/1, 4/2, 12/6 and 24/8 um), so REFB keeps the
polarity of REF_IN, with 29 to 31 ps edges at tt and 37 to 38 ps at slow into
30 fF.

The figures in this note come from hand benches of the block on the schematic,
run while it was designed; the benches were not kept in the repository.
