# No operating point for the fast preset run

In the sign-off run the loop and spur benches gave no figure at the fast
corner. Their second free run, which starts from the settled VCO state at
VCTRL 0.8476 V on band 11, found no operating point at any of the five VCTRL
nudges. Gmin stepping and source stepping both failed, and the bench refused
ngspice's transient operating point as it should. The probe, the settling run
and both release runs before it had converged.

The failing deck converges when it is run by hand with ngspice's defaults. It
fails only under the start-up file that signoff writes for each run (it sets
ngbehavior=hsa among others), so hand decks of a bench must be run with
SPICE_USERINIT_DIR pointing at the run's spice folder.

The trouble is in the cap bank. Nodesets on the nodes of one block at a time,
taken from the last converged run, rescued the deck only for the VCO core, and
within it only for the eight switch nodes of the bank. These nodes sit behind
the bank's coupling capacitors and reach DC only through the 80 kOhm bias
resistors and the switches. Removing the tank kick or the initial conditions
of the slow VCO nodes did not help on its own, and a symmetric kick helped at
one VCTRL only, so the stepping is marginal there rather than blocked by one
wrong start value.

Each run of the bench is now first guided by nodesets at the operating point
of the last run that converged, for every node inside the PLL that the initial
conditions leave free. Nodes driven by sources alone are left out, as KLU has
no matrix entry for their nodeset. The operating point found is still a full
DC solution, since ngspice drops the nodesets before it converges. A guided run
that fails is run again by the stepping alone, and then the VCTRL nudges
follow as before. The guided operating point mostly converges by Newton's
method alone, in about 1 s instead of 13 s, and the closed loop starts with
its divider where the preset run left it.

With this the fast runs converged at the first guided try and printed every
figure. The figures come from hand decks of the failing preset run at fast on
the schematic and from the loop and spur benches at fast.
