# Helper fought the sampler after a preset on the wrong divider state

Two closed-loop runs at tt ended with the helper firing a 110 to 180 ps pulse
on every reference cycle against the sampler, with the frequency locked but
the helper never idle. Both had the same cause, a start one lock point away
from the helper's own.

The first preset aligned DIV with REFP at pfd_dz's pins. The PFD delays REFP
inside by a replica of the VCO-to-DIV path (about 170 ps at tt), so that
preset put the helper about half a VCO period from its lock point. The bench
now measures the divider's own delay from the VCO zero crossing in the free
run and places DIV that much after REFP.

The second cause was the divider's power-up state, which differed between the
free-running preset run and the closed-loop run: with the reference starting
3 ns into the run, its edges changed the simulator's time steps while the VCO
was still starting, and the divider settled on another of its 16 states. The
reference now starts 12 ns into the run, after the VCO and divider have
started, and SSPD_EN and FLL_EN start low in both runs, so both runs share
their operating point and divider state. The loop runs at tt and slow then
locked with no helper pulse in the last 40 reference cycles.

The figures come from closed-loop runs of the loop bench on the schematic
while it was being written; the last sentence refers to the sign-off run.

The shared divider state did not hold at fast once the start kick was made
smaller (see the note on the transient operating point). The closed-loop run
at fast found DIV four VCO periods away from where the preset run had left
it, the helper pumped down on every cycle with 3.7 ns pulses, and VCTRL fell
to 0.05 V within 20 ns. The closed-loop run now stops before its pumps are
enabled and compares DIV with REFP. Where the divider is off by whole VCO
periods, the run starts again with the reference moved by as many, which
leaves the sampler's error unchanged. The loop run at fast then needed one
such restart and enabled the helper inside its dead zone.
