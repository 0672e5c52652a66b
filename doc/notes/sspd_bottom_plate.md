# Bottom-plate switch does not set the hold instant

A hand run at tt put a differential ramp of 12 mV/ps (the VCO's slope at its
zero crossing) into the plan's sampler, with the bottom-plate nfet opening
30 ps before the transmission gates. The held VS_P - VS_N represented the
input at t0 + 14.4 ps. The same gates with the hold capacitance tied to VSS and
no bottom-plate switch gave t0 + 14.0 ps. The gm input reads the voltage that
the gates force until they open, so the bottom-plate switch moves the sample
by only 0.4 ps and the gates alone set the instant.

The sampler was rebuilt without the bottom-plate switch. The hold nodes are
referred to VSS, and the hold instant is defined as the 50 % point of STRB at
the sspd pins. The gates sample about 16 ps before their own strobe midpoint
(early turn-off plus track lag), so each gate pair is driven through one local
inverter from the opposite strobe, whose delay cancels that offset.

The figures in this note come from a hand run of the sampler on the
schematic at tt; that bench was not kept in the repository.
