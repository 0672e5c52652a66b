# Helper window and lock time, three attempts

The row lock_time missed at tt and slow with 7.5 us, the length of the model's
run, because the helper and the sampler pulled to different lock points. The
helper's window sat about 60 ps from the model's lock point, its quiet zone
reached past half a VCO period, and the helper pump gave no charge for the
first 37 to 204 ps of each up pulse. Each change below counts as one attempt,
and each was measured with the model bench at tt and slow, the last at fast
too. All figures come from the schematic.

## Attempt 1, dump follower and switch drive

The helper pump's idle sources drain into a follower of VCTRL, and eight-drive
inverters drive the switch gates (see the note on the helper pump's dump node
and switch drive). The up pump still lost 60 ps at mid-window at tt and 94 ps
at slow, and the helper's window was not moved.

| Corner | Run     | Unlocked starts | lock_time_us |
|--------|---------|-----------------|--------------|
| tt     | m2_tt   | 86 of 253       | 7.5          |
| slow   | m2_slow | 286 of 299      | 7.5          |

## Attempt 2, up pulse stretch, later window, smaller dead zone

Three changes were made together.

In helper_cp, every up pulse is held on after UPD falls by a node that an
nfet discharges during the pulse and a weak pfet recharges. The pfet's width
sets the stretch. Pulse decks of helper_cp alone (folder pulse of these runs)
gave these losses for pulses of 140 ps and longer.

| Stretch pfet | Up lost at tt, 0.9 / 1.4 V | Up lost at slow, 0.9 / 1.4 V |
|--------------|----------------------------|------------------------------|
| none         | 57 to 72 ps / not run      | not run                      |
| 0.42 um      | -92 to -101 ps / -42 to -45 ps | not run                  |
| 0.7 um       | -12 to -22 ps / 33 to 37 ps | -3 to 21 ps / 89 to 109 ps  |
| 0.84 um      | -3 to 8 ps / not run       | 24 to 53 ps / 117 to 140 ps |
| 1.26 um      | 34 to 48 ps / not run      | not run                      |

The 0.7 um pfet was kept. At fast the same decks gave up losses of 36 to
46 ps at 0.9 V and 70 to 73 ps at 1.4 V without the stretch, and -17 to
-24 ps and 10 to 13 ps with it, so the stretch is about 60 ps at fast, 79 ps
at tt and 95 ps at slow. It moves steeply with the pfet's strength, and its
spread over mismatch was not run.

In pfd_dz, one inverter input of load on the REFP replica moves the window
about 18 ps later at tt, towards the lock point that the whole loop gives (see
the note on the pump zero of the model bench's sweep). The RC of the late
copies now charges two spare inverter inputs instead of the minimum MIM,
which brought the dead zone at slow from 118 to 95 ps. A resistor of half
the length with the MIM moved the dead zone by 4 ps (run dzA_slow), because
the inv_2 that drives the MIM sets most of the delay. A load of three
inverter inputs on the replica moved the window by 53 ps at tt and 67 ps at
slow (runs dzA_tt and dzA_slow), so one was kept.

| Corner | Run     | D, ps | Helper offset, ps | Pump zero, ps | Least up / down, ps | Lost up / down, ps | Unlocked | lock_time_us |
|--------|---------|-------|-------------------|---------------|---------------------|--------------------|----------|--------------|
| tt     | m3_tt   | 64.8  | 5.9               | 34.4          | 54.2 / 32.3         | 0.2 / -34.6        | 0 of 253 | 2.60         |
| slow   | m3_slow | 79.6  | -2.5              | 22.7          | 53.7 / 75.0         | -8.8 / -34.5       | 0 of 299 | 6.32         |

The helper offset is the model bench's, taken at the sampler's zero with the
VCO core. The model places the helper's error at the sum of the offset and
the pump zero, 40 ps at tt and 20 ps at slow.

At slow every start locked, but the slowest (25 MHz, started 937.5 ps late)
took 6.32 us. The helper parked at its window's down edge, 79.6 + 75.0 ps
from the centre, which with the 20 ps offset lies 175 ps from the sampler's
lock point, past half a period. Each handover then met the sampler pulling
towards the next lock point, the helper fired down, and the sequence fell
back to acquisition several times before the phase crossed over. The least
down pulse of 75 ps comes from a sweep step in which a 69 ps DND pulse did
not appear. The dz bench at slow (run dz4_slow) shows the DND pulse falling
from 86 to 44 ps and then to nothing over two 20 ps steps.

The dz bench with this design:

| Corner | Run      | D, ps | o, ps  | Idle margin, ps | Least pulse, ps |
|--------|----------|-------|--------|-----------------|-----------------|
| tt     | dz4_tt   | 65.23 | -26.73 | 38.50           | 25.60           |
| slow   | dz4_slow | 94.97 | -28.86 | 32.42           | 41.59           |

## Attempt 3, resistor alone in the late copies

The late copies' spare inverter loads were removed and the resistor made
16 times longer (w 0.35 um, l 8 um, about 8 kOhm), so that the extra delay
comes from the resistor into one inverter input rather than from gate
drive. The helper pump and the replica load stayed as in attempt 2. Hand
copies of the dz deck at slow chose between the variants below. Each row
has the replica load of its run, and dz3_slow is the design of attempt 1.

| Run      | Late copy RC                    | Replica loads | D, ps | o, ps  | Pulse-free span, ps |
|----------|---------------------------------|---------------|-------|--------|---------------------|
| dz3_slow | 1.4 kOhm, minimum MIM           | 0             | 117.9 | 0.5    | 300 to 340          |
| varC2    | 1.4 kOhm, inv_2 and inv_1 loads | 2             | 94.1  | -46.0  | 240 to 280          |
| varC1    | 1.4 kOhm, inv_2 load            | 2             | 71.7  | -43.8  | 240 to 280          |
| varB2    | 1.4 kOhm alone                  | 2             | 50.0  | -39.1  | 160 to 200          |
| varB3    | 8 kOhm alone                    | 1             | 70.1  | -27.7  | 220 to 260          |

The pulse-free span is the range of slide with no UPD or DND pulse, read
from 20 ps steps. The 1.4 kOhm resistor alone gave the narrowest span but a
dead zone of 27 ps at tt and 28 ps at fast (runs dz5_tt and dz5_fast), with
offsets of -21 and -31 ps, which missed helper_idle at fast by 3 ps. Output
drivers of four (varV1) or lead gates and drivers of four (varV2) widened
the span at slow to 280 to 320 ps.

| Corner | Run     | D, ps | Helper offset, ps | Pump zero, ps | Least up / down, ps | Lost up / down, ps | Unlocked | lock_time_us |
|--------|---------|-------|-------------------|---------------|---------------------|--------------------|----------|--------------|
| tt     | m4_tt   | 60.0  | -4.3              | 34.3          | 0 / 47.7            | 0.2 / -34.6        | 0 of 253 | 2.75         |
| slow   | m4_slow | 81.5  | 8.7               | 23.0          | 28.2 / 31.8         | -8.8 / -34.4       | 0 of 299 | 2.75         |
| fast   | m4_fast | 33.2  | -17.6             | 44.2          | 61.6 / 58.4         | -17.9 / -43.9      | 0 of 253 | 2.86         |

Every start locked at all three corners and the row lock_time is met, with
0.14 us in hand at fast and 0.25 us at tt and slow. The model bench ran at
fast this time, and its pump zero there read 44 ps, 0.15 of a period. The
sign-off run had stopped at fast because that zero read 0.21 of a period,
past the bench's limit of 0.2, which points at the same memory of the sweep.

The model places the helper's error at 30 ps at tt and 32 ps at slow. On the
down side at slow the quiet zone reaches 81.5 + 31.8 + 31.7 = 145 ps from the
model's lock point, 11 ps inside half a period.

The dz bench and the helper pump bench with this design:

| Corner | Run      | D, ps | o, ps  | Idle margin, ps | Least pulse, ps |
|--------|----------|-------|--------|-----------------|-----------------|
| tt     | dz6_tt   | 46.51 | -19.06 | 27.45           | 63.10           |
| slow   | dz6_slow | 72.43 | -25.68 | 46.74           | 51.70           |
| fast   | dz6_fast | 42.57 | -29.57 | 13.00           | 33.89           |

| Corner | Run     | Up, 0.4 / 0.9 / 1.4 V, mA | Down, 0.4 / 0.9 / 1.4 V, mA | Idle leak, pA |
|--------|---------|---------------------------|-----------------------------|---------------|
| tt     | hp_tt   | 0.807 / 0.801 / 0.765     | 0.756 / 0.800 / 0.805       | 1.4           |
| slow   | hp_slow | 0.831 / 0.824 / 0.775     | 0.766 / 0.807 / 0.810       | 56.8          |
| fast   | hp_fast | 0.791 / 0.783 / 0.752     | 0.739 / 0.789 / 0.799       | 2.8           |

The transistor loop of the loop bench with this design (runs loop_tt and
loop_slow) settled within 205 ns at tt and 270 ns at slow, with frequency
errors of 4.48 and 2.51 ppm, phase drifts of 0.64 and 0.39 ps, and no helper
pulse in the 40 locked cycles. The presets gave helper errors of -40 and
-32 ps at the start. Its model agreement missed as before, at 132 % at tt and
63 % at slow. The loop bench was not run at fast.

## What is left

The helper's window now sits between the two benches' views of the lock
point. The dz bench gives offsets of -19 to -30 ps, and the model bench,
driven by the VCO core, gives -4.3 ps at tt, 8.7 ps at slow and -17.6 ps at
fast. Why the two differ by 12 to 34 ps was not found. The margin of
helper_idle at fast is 13 ps.

The model's lock point still carries the pump's memory of the sweep, 23 to
44 ps. Taken at rest, with about 5 ps added for the helper's own lag in the
sweep, the model's helper error would be 0.7 ps at tt, 13.7 ps at slow and
-12.6 ps at fast. A scratch rerun of the model's lock sweep on the gains of
runs m4_tt, m4_slow and m4_fast with those offsets, outside the bench,
locked every start in 2.27, 2.75 and 2.85 us, against 2.75, 2.75 and 2.86 us
with the bench's offsets.

The up stretch at tt and 0.9 V is 23 to 158 ps for pfet widths of 1.26 to
0.42 um, a steep dependence, and its spread over mismatch was not run. At
1.4 V and slow the up pump still loses 112 ps.
