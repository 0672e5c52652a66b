# Offset bench read the pump before it had settled

With the new gm pump, the first version of the shortened offset bench read
about +10 ps at tt with about -0.2 V held at the pump's input at zero net
charge. It measured the second reference cycle. Hand runs of 30 to 40 ns at fixed
VCO shifts showed that the second cycle's charge differed from the settled
value by about 7 fC, while the third cycle was within 0.3 fC. The tank starts
away from its loaded steady state, so the first sample lands far from the
zero crossing and saturates the pair. The pump's mirrors then carry that
saturation into the second cycle's pulse.

The bench measures the third cycle again. The tank source is now a Thevenin
model, which starts in its unloaded steady state. A first run measures the
delay of the tank's zero crossing under the sampler's load (about 20 ps), so
that the search starts within a few ps of zero charge and needs two or three
runs for each VCTRL point. The figures come from hand runs of the offset deck
on the schematic at tt.
