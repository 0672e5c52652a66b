# Detector held in one state by a late edge

The first early/late PFD used an RC of 2.9 kOhm and a 4 x 4 um MIM, which
made the late copies 212 ps later than the early ones at tt. On a hand bench
of pfd_dz alone, UPD then came as a 3 ns pulse on every cycle on the side
where DND should have fired, and DND never fired.

In each detector the late copy arrived after the early flop had started the
reset and before the reset ended. The kit flip-flop keeps the clock edge that
came during its reset and sets again once the reset is released, so the
detector stayed in its up state from cycle to cycle.

The RC was cut to the minimum MIM and a 0.5 um resistor, giving a spread of
30 to 72 ps over the corners. The late edge then arrives before the reset
starts (the flop's clock-to-output delay alone is about 200 ps at tt), and a
detector that starts in the wrong state leaves it on the next cycle.

The figures come from hand benches of pfd_dz on the schematic, run while it
was designed. The benches were not kept in the repository.
