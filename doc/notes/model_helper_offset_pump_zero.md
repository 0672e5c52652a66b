# Helper centred on the sampler's zero, not on the loop's lock point

The dz bench centres the helper's window on the sampler's zero crossing:
its offset o is the helper's error with the VCO crossing at the hold
instant. The loop locks where the gm pump's charge is zero, and the model
bench's sweep puts that point 34 ps later at tt and 18 ps later at slow
(runs model_tt2 and model_slow3 of the model helper, schematic). At the
lock point the helper's error is then 54 ps at tt, not 20 ps.

With D = 85 ps and a least down pulse of 35 ps at tt, the helper stays quiet
from 173 ps early to 31 ps late of the lock point. The early edge lies past
half a VCO period (156 ps), so the helper can hand over with the VCO in the
next lock point's reach. The sampler then pulls towards that point, the
helper's down pulses pull back, and neither wins. The loop model at tt
stalls so in 117 of its 253 acquisitions (lock_time_us 7.5, the length of
the run). With the offset taken at the sampler's zero and the helper pump's
lost width left out, every case locks, the slowest in 2.8 us.

The transistor loop agrees. The loop bench at tt (run loop_tt, schematic)
started 45 ps from the lock point that its free runs found, moved 170 ps,
and ended with a 125 ps DND pulse in every reference cycle. Its frequency
and phase rows passed, but the logic would read every window as flagged.

The fix belongs in pfd_dz and the dz bench: the window should be centred on
the pump's zero, which the dz bench's source does not show, and
D + |o| + least pulse < 156 ps should hold there at every corner. It is not
changed here.

## Pump zero from a still tank

The 34 ps came from the sweep's memory, not from a static offset (see the
note on the detector gain). Measured on a still tank, the pump's zero lies
2.4 ps from the sampler's at tt (run model1_tt), and the transistor loop
locks 0.6 ps from the sampler's zero. The helper's error at the lock point
is then 30 ps with D = 74 ps, an idle margin of 43 ps, and the model bench
takes that.
