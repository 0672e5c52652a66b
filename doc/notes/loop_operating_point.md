# No operating point for the whole deck at the fast corner

The operating point of the whole deck, with its latches, flip-flops and a
kicked tank, converges only by source stepping, since gmin stepping fails at
every corner. At the fast corner one preset of VCTRL (0.7879 V) gave no
operating point at all, while 0.7903 V converged. More gmin and source steps
did not help and made the step very slow.

The loop bench retries a run whose operating point fails with VCTRL 1 or 2 mV
away, which moves the VCO by about 0.1 MHz. Each retry is written to the
bench's log.

The figures come from the loop bench on the schematic, in the first full
CI run on a clean clone and in hand runs of its preset deck.
