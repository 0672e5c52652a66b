# Band probe stalled at fast in ngspice's transient operating point

A spur run at fast ran its band probe for more than 16 CPU minutes without
finishing. At the third probe point, gmin stepping and source stepping had
both failed, and ngspice had fallen back on its transient operating point, a
10 us transient of the whole deck that it runs by default. The bench never
saw a failure to retry.

The optran command can turn that fallback off (a step of zero), but any
optran command also changed the earlier steps, and source stepping then
failed at points where it had converged. The bench instead ends a run as
soon as ngspice reports the transient operating point, and treats it as a
missing operating point, which nudged() retries a few millivolts away. The
probe now retries all its points together.

Retries alone did not help at fast, where every nudge failed. The start
forces the tank nodes apart, and with the coil shorting them at DC the kick
of 0.1 V each side drove 55 mA through the coil in the operating point. With
20 mV each side every probe point converged by source stepping, and the tank
still reaches its full swing 3 ns after the start.

The figures come from the loop bench and hand decks of its probe at fast on
the schematic.
