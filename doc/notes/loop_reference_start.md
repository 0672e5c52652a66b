# Loop settling set by the reference buffer's coupling

A spur run at tt, started at the sampler's lock point as the free runs place
it, drifted 45 ps before it locked, and the loop run took 325 ns to settle
within 2 ps. The cause was in the bench. The reference started from 0 V at
12 ns, and ref_buf's input is AC coupled (0.8 pF and 100 kOhm, 80 ns). While
the coupling node settled, the strobe moved 67 ps later against the
reference edge in the first 45 ns and was still moving, so the lock point
moved with it and the loop followed.

The reference source now idles at its mean level (VDD/2) until its first
edge, so the coupling capacitor starts with the charge that a running
reference leaves on it. The first edge is half a swing. The spur run at tt
then stayed within 5 ps of its start, and the loop run at tt settled in
245 ns from a 53 ps step.

The figures come from loop and spur runs of the loop bench at tt on the
schematic, made while the bench was being shortened.
