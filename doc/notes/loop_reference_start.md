# Loop settling set by the reference buffer's coupling

The closed-loop runs at tt took about 325 ns to settle within 2 ps, and a run
started at the sampler's lock point, as the free runs place it, drifted about
45 ps away before it locked. The cause was in the bench, not the loop. The
reference started from 0 V at 12 ns, and ref_buf's input is AC coupled
(0.8 pF and 100 kOhm, 80 ns). The coupling node then settled for several
hundred ns and moved the strobe by 65 ps against the reference edge, so the
sampler's lock point moved with it and the loop followed.

The reference source now idles at its mean level (VDD/2) until its first
edge, so the coupling capacitor starts at the charge that a running
reference leaves on it. The first edge is half a swing.

The figures come from loop and spur runs of the loop bench at tt on the
schematic, made while the bench was being shortened.
