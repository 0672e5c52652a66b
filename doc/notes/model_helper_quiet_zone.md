# Helper quiet zone wider than a VCO period at slow

The helper's conditions |o| < D and D + |o| < 156 ps take the dead zone D
as the pulse width's zero, extrapolated from the fit of width against phase.
The PFD puts out no pulse narrower than its least pulse, so no charge flows
and, in the loop model, no flag is set until the error passes D plus that
least pulse. The model bench at slow (run model_slow2 of the model helper,
schematic) measured D = 103 ps with least pulses of 46 ps up and 74 ps down.
The quiet zone is then 2 x 103 + 46 + 74 = 326 ps wide, more than one VCO
period (312.5 ps at 3.2 GHz).

With a quiet zone wider than a period, the helper can hand over with the
sampler nearer the lock point one period away. The sampler then pulls the
phase out of the quiet zone, the flag fires in two windows, and the sequence
returns to acquisition, again and again. The loop model at slow, even with
the helper pump taken as ideal, left 137 of its 299 acquisitions unlocked
after 7.5 us for this reason. At tt the zone is 249 ps (D = 74 ps, least
pulses 37 and 64 ps).

The fix belongs in pfd_dz: the condition to hold at every corner is
2 D + least up + least down < 312.5 ps with margin, and the least pulses
belong in the dz bench's idle margin. The flag catches runts narrower than
the least UPD and DND pulse (see the note on narrow helper pulses), which
the model does not represent; the flag's own threshold would need a figure
of its own. It is not changed here.
