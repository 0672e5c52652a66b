# Output buffer bench cost

## Cause

The outbuf bench took 13 to 15 CPU minutes a corner for its 20 mismatch
samples, about 40 s a sample. A sample runs about 22 transients in one
ngspice session: a duty run of 18 ns at each code the SAR visits, a decision
run of 2.6 ns for each of the 12 decisions, and the idle run of 30 ns. Each
run's operating point cost about 0.5 s, because the swing detector's peak
node is forced high so that the bias loop is not parked, and ngspice then
failed plain Newton on the unparked loop and found the point by gmin
stepping. That was a third of the sample's time.

## Fix

A .nodeset now guesses the tap and input of the bias loop from the
operating point of the run before, and Newton converges at once at tt and
slow. Only the first run of a sample still steps gmin there. The operating
point is the same, so every figure is unchanged. At fast, ff and -40 C, the
operating point steps gmin even without any forced node, and the guess does
not avoid it, so the bench costs there what it did.

| Corner | Samples identical to the CI run | CPU minutes, before | CPU minutes, after |
|--------|---------------------------------|---------------------|--------------------|
| tt     | 20 of 20                        | 13 to 15            | 9.8                |
| slow   | 20 of 20                        | 13 to 15            | 10.5               |
| fast   | 20 of 20                        | 13 to 15            | 14.6               |

The runs after the change are ob_tt3, ob_slow3 and ob_fast3, on the
schematic, made while the machine ran about seven other simulations. In
hand runs the nominal sample at tt took 23 s against 33 s before.

## Attempt: start each run in the steady state

Starting every run in a predicted steady state of the buffer (tap, input,
chain, detector and coil currents at a rise of VCO_P, with the drive phase
to match) cut the duty runs after the first two codes to 4 ns and the bench
to 5.6 CPU minutes at tt. It was dropped, for three reasons.

- A run restarted from its own end state read 0.01 to 0.03 % above the long
  run and took more than 10 ns to return. The held sampler nodes were tried
  as further state and did not remove this.
- At slow the tap voltage is not linear in the code. In sample 12 code 31
  settles at 50.29 % and code 32 at 49.94 %, so states interpolated across
  the major carry started up to 2 mV off, and 4 ns runs read the trimmed
  duty 0.07 % low.
- The decisions depend on how the buffer starts. The bench's decision runs
  start it from its operating point, and the comparator's averaging node
  follows the first nanosecond of CLK_OUT after it. With the tap forced to
  its settled mean and the clock rising at 0.5 ns instead of 1 ns, the
  nominal sample at tt moved from code 36 to 37.

The bench was later reworked for the drive measured on the VCO core (note
on the outbuf drive). Its runs then showed that the guess above did not
avoid gmin stepping at tt and slow either: 19 of 22 runs a sample still
stepped. The reworked bench feeds each run's operating point back as
nodesets, which leaves no stepping at tt and slow and two or three runs at
fast.
