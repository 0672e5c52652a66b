# Output buffer ran on its own with the VCO stopped

## Fault

The input inverter of out_buf is biased from the average of CLK_OUT through
an RC filter. With VCO_P carrying no swing this loop is a ring of five
inverters closed through the filter, and CLK_OUT kept toggling on its own. A
user would see a clock before the VCO starts and after it stops. In the
outbuf bench deck with the tank drive stopped after 32 VCO periods (10 ns),
the old buffer ran on at the rates below, counted from 15 to 30 ns (hand
runs, nominal sample, schematic).

| Corner    | Free-running CLK_OUT |
|-----------|----------------------|
| slow_cold | 142 MHz              |
| slow      | 189 MHz              |
| tt        | 249 MHz              |
| fast      | 344 MHz              |

The loop must regulate an average to mid-rail through a chain whose output is
either rail, so without an input it can only settle into a limit cycle. No
choice of filter removes it while keeping the loop, because the chain's small
signal gain with a still input is far above its gain with the VCO swinging,
for which the filter is set.

## Attempt 1: gate the fourth stage

A swing detector on VCO_P (a peak follower against a copy biased at the mean
of VCO_P, then a pfet comparator) drove an nfet foot under the fourth
inverter and a small pull-up on its output, so that CLK_OUT stayed low while
the VCO was still. The ring stopped, but the duty at code 32 moved from
49.11 % to 49.90 % at tt, because the foot changed the edges that the fifth
stage sees and the average that the loop holds no longer sat at the same duty.
The trim would have absorbed the shift, but every figure of the trim would
have moved with it, so this gate was dropped.

## Attempt 2: park the loop at the tap

The same detector drove a 4 um pfet from tap to VDD. While the VCO is still,
tap and the input sit near VDD and CLK_OUT is held low. While it swings, the
pfet is off and the chain, the input node and the DAC are those of the
trimmed design. In the bench this held at tt, slow, fast and slow_cold. The
detector's follower and its copy, however, sat on the DC level of VCO_P,
which the bench sets to VDD/2 but the VCO core sets one pfet Vsg below VDD.
The headroom of the bleed sinks under them then hung on the VCO pfet's
threshold, which was not simulated with the core.

## Attempt 3: AC-coupled detector (kept)

The follower's gate is now coupled from VCO_P through a 6 x 6 um MIM and
biased from a VDD/2 divider of res_high_po, which also biases the copy. The
peak follower is bled by 8 unit currents and its copy by one, so a still tank
reads 60 to 100 mV below the copy and a running one 110 to 320 mV above it.
The split favours reading a swing, because a false stop would take the clock
away.

Hand runs of the same deck on the schematic, nominal sample, gave these
results.

| Corner    | Duty at code 32, old / new | Edges 5 to 20 ns after the stop | Detector release after a start |
|-----------|----------------------------|---------------------------------|--------------------------------|
| tt        | 49.11 % / 49.10 %          | 0                               | 3.0 ns                         |
| slow      | 50.64 % / 50.64 %          | 1                               | 5.7 ns                         |
| fast      | 49.07 % / 49.05 %          | 0                               | 2.1 ns                         |
| slow_cold | 45.07 % / 45.05 %          | 0                               | 3.5 ns                         |

The detector falls 3.5 to 5.0 ns after the drive stops, and the one edge at
slow is the last before the loop is parked. With the tank still from the
start, CLK_OUT stays low at all four corners. After a start the loop is
parked until the detector releases it, and the duty then settles within
0.03 % by 20 ns at tt and fast, 25 ns at slow and 35 ns at slow_cold.

The outbuf bench starts the detector's peak node above its copy, as after a
long run of the VCO, so that its short trim runs do not begin parked. It
then runs the trimmed code once more with the tank drive stopped after
32 periods and prints outbuf.idle_edges, the CLK_OUT crossings of VDD/2 from
20 to 30 ns, which must be zero.

The detector loads VCO_P with a few fF of gate through its coupling cap,
which div_buf does not put on VCO_N, and the divider draws about 9 uA.
