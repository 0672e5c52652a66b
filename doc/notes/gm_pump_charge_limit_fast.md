# The gm pump's charge limit at fast

The gm pump is gated by PUMP, whose length comes from the pulser's inverter
chain, so the window spreads over the corners and is shortest at fast. With
legs of +-80 uA the pump's limit was 31.9 fC a period at fast (model bench,
CI run of the work on the loop at 4 MHz), and 27.0 fC at ff, 1.89 V, -40 C
with the passives high. A one-period slip late in a lock window needs about
62 fC there, and one such slip flagged four windows in a row at fast, which
the logic reads as a loss of lock (model_failed_sequences 1 of 26).

## Fix

The legs were first doubled to +-160 uA. The tails, fold sources, cascodes, output
mirrors, turn diode and dump follower each have twice the width at the same
length. Timing the window from a source that does not follow gate delay was
not taken, because it would move the strobe and with it the sampler's pull,
which the model bench now measures and carries at every corner.

With the same 25 kOhm source resistor the detector gain rose by 22 % at tt
and 41 % at slow (58.4 and 54.4 fC/rad against 47.8 and 38.5), since the
earlier pump was already compressing inside the range that the pump fixture
fits. The crossover rose to 5.01, 5.37 and 4.01 MHz at tt, slow and fast, and
the margin at slow fell to 48.0 degrees with the pull, lag and memory (runs
lead/model_tt, lead/model_slow and lead/model_fast, first set). A narrower or
longer input pair changed the gain by under 3 %, so the pair's gm does not set
it. The table below gives the crossover and margin against the source
resistor's length. The first row comes from those runs, and the others from
replays of them with only the pump fixture run again (scratch runs rsweep/*),
which read the 76 um gain within 1.5 %.

| Length (um) | tt (MHz, deg) | slow (MHz, deg) | fast (MHz, deg) | slow at -40 C (MHz, deg) |
|-------------|---------------|-----------------|-----------------|--------------------------|
| 76          | 5.01, 53.2    | 5.37, 48.0      | 4.01, 55.4      | 5.43, 48.9               |
| 100         | 4.70, 54.8    | 4.95, 49.8      | 3.49, 55.7      | 4.95, 50.9               |
| 110         | 4.58, 55.3    | 4.80, 50.4      | 3.40, 55.8      | 4.77, 51.6               |

With legs of +-160 uA and a 38 kOhm resistor (116 um) the model met every
row but lock_time_cold (3.045 us), and the static phase error at slow read
-10.54 ps in one of its 60 values (runs lead/set2/model_* and
lead/set2/offset_slow). The pump's zero-input current grows with its legs,
and the lower gain that the margin at slow needs turns it into more phase
(design review case X2). The offset bench on +-160 uA legs with 25 kOhm had
read -7.85 to +4.97 ps at slow (run pump2/offset_slow).

## Final sizing

The legs are now +-120 uA (three-unit tails, six-unit fold sources) with a
33 kOhm resistor (100 um). The dump follower keeps the doubled size, since it
carries none of the legs' current. The table gives the model bench and the
offset bench on it (runs lead/model_* and lead/offset_*, schematic).

| Corner            | Limit (fC) | Detector gain (fC/rad) | Crossover (MHz) | Margin (deg) | Lock time (us) | Static phase error, 20 samples (ps) |
|-------------------|------------|------------------------|-----------------|--------------|----------------|-------------------------------------|
| tt                | 237.0      | 44.9                   | 3.99            | 55.2         | 2.27           | -5.30 to +3.50                      |
| slow              | 195.3      | 41.2                   | 4.16            | 51.4         | 2.91           | -8.62 to +4.84                      |
| fast              | 76.4       | 42.8                   | 3.23            | 54.8         | 2.43           | -3.01 to +4.38                      |
| slow at -40 C     | 95.0       | 39.1                   | 4.25            | 52.2         | 3.19           | not run                             |

No handover or slip of the 26 sequences fails at any of the four. The lock
time at slow and -40 C stays 0.19 us over the row, and is pending.
