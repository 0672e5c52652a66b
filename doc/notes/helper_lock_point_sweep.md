# Pump zero of the model bench's sweep moves with the slide

The model bench finds the loop's lock point where the gm pump's charge per
reference period crosses zero, in a sweep whose reference runs 50 ps short of
sixteen VCO periods, so the VCO slides by 42 to 46 ps a period. At tt that
zero lies 34 ps after the sampler's (run m2_tt of the helper pump's dump
follower, schematic), and the model places the helper's error there.

The same deck was run once more at tt with the slide reversed, the reference
running 50 ps long (run exp_rev, a scratch copy of the model bench's deck
with the band runs left out, schematic). The sampler's held voltage crossed
zero at the same phase in both runs, to 0.3 degrees. The pump's charge did
not.

| Run     | Slide a period | Pump zero after the sampler's | Helper's DND edge |
|---------|----------------|-------------------------------|-------------------|
| m2_tt   | +42 to +46 ps  | +34 ps                        | 211 ps            |
| exp_rev | -57 ps         | -54 ps                        | 200 ps            |

The pump's zero follows the slide at about 0.9 ps per ps, so the charge of
each period carries most of the previous period's. A straight line through
both runs puts the zero at rest about 4 ps before the sampler's, inside the
offset bench's -4.2 to +0.6 ps at tt. The lock point at rest is therefore
the sampler's zero, and the model bench's 34 ps at tt (23 ps at slow) is
the pump's memory of the sweep, not an offset. Where in gm_pump the charge
is held over was not looked for.

The helper's DND edge moved by 11 ps between the runs, so the model bench's
helper offset of 28 ps at tt, taken with the VCO core, is about 33 ps at
rest. The dz bench, whose VCO-like source is a driven tank, gives -2 ps for
the same figure. A dz run at tt with the source's swing raised from 0.5 to
0.79 V a side, the core's swing, moved its offset by -11 ps against the same
PFD at 0.5 V (runs varAmp and dzA_tt), so the swing does not explain the
difference. Its cause was not found.

The model bench is not changed here. With its lock point at the pump's
moving zero, the model sees the helper's error 23 to 36 ps later than the
loop at rest does.

The model bench was changed afterwards to measure the gm pump on a still
tank (see the note on the detector gain), which puts the pump's zero 2.4 ps
from the sampler's at tt and removes this offset from the model.
