# Loop bench started the closed loop on a drifting VCO

After the VCO repairs were merged, the loop bench no longer locked where its
preset placed it. A run at tt, started 45 ps from the sampler's lock point,
held that error for 40 ns, then drifted 190 ps in the wrong direction, passed
half a VCO period and came to rest 775 ns later with the helper firing on
every reference cycle against the sampler. The frequency and drift rows read
as met, because the loop was frequency locked, but 4 pC of helper charge
flowed over the last 40 cycles. The spur runs at tt and slow had not settled
when they ended.

The cause is in the VCO's start-up, not in the loop. The nfet gate and the
varactor channels are now AC coupled, and their bias nodes settle with time
constants of 20 to 55 ns once the tank swings. In a 300 ns free run at tt the
frequency rose by 0.24 % (from -1100 to +1300 ppm) while the gate fell by
24 mV and the channels by 60 mV. The presets measured the frequency between
20 and 40 ns, when it was still rising by 40 ppm a nanosecond, so the loop
started far off frequency and the saturated pump could not follow.

The bench now runs the first free run for 200 ns and takes the settled means
of the gate, both channels and their divider from its last 20 ns. Later runs
start with these nodes set by an initial condition. Released from a kicked
tank they moved by up to 90 mV in the first nanoseconds, so two 4 ns runs
measure that step and take it off the start values. The second free run
measures the frequency and the edge timing just before 60 ns, and the closed
loop enables its pumps there, so the loop starts from the state that was
measured. The last VCTRL step uses the gain between the two free runs,
which came out 17 % below the probe's at slow, where the VCO had not settled.

The figures come from loop bench runs and hand decks of its free run on the
schematic, made while the bench was being mended.

With these changes the loop runs at tt, slow and fast locked with the helper
idle over the last 40 cycles, from steps of -44.5, -41.9 and -44.0 ps that
settled within 2 ps in 235, 400 and 195 ns. Each run still took 23 to 27 CPU
minutes, against the 12 to 15 that the bench should cost. About 6 minutes go
to the band probe and the 200 ns first free run, and the closed loop runs 490
to 675 ns at 1.6 s a nanosecond. At slow the loop started 12 mV of VCTRL
(about 330 ppm) from where it locked, because the second free run samples
the tank at another phase than the locked loop, and the sampler's load pulls
the VCO by that much there. A third free run placed at the lock point would
take that error out and shorten the settling; it has not been tried.
