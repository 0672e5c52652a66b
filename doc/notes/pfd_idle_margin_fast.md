# Helper idle margin small at the fast corner

## 1. Cause

The helper idles in lock while D - |o| > 0 and D + |o| < 156 ps. With the
8 um resistors of pfd_dz, D was 43.7, 62.4 and 39.2 ps at tt, slow and fast
(dz bench, schematic, runs base_tt, base_slow and base_fast of this work), so
both corners sat on the inner side and the outer side was never near binding.
At fast the inner margin was 21.5 ps nominal, and mismatch moves D and o by
up to about 10 ps each, so one draw of three samples at fast came within
0.19 ps of zero. D is the resistor's RC delay plus the narrowest pulse that a
lead gate passes, and both parts rise from fast to slow, so a short resistor
left fast low and a long one pushes slow towards the outer side.

## 2. Fix

Both resistors are now 15.5 um long (about 15 kOhm). D rose to about 76, 95
and 62 ps at tt, slow and fast, so the inner margin at fast and the outer
margin at slow are about equal. A first step to 16 um gave 45.5 ps inner at
fast and 42.0 ps outer at slow (runs l16_fast and l16_slow), and 15.5 um
balances the two. The flag copies of the pump's input chains and the UPD and
DND chains are unchanged.

## 3. Shorter dz run

A sample is a whole run of the dz bench, so the run was shortened to allow
more samples a corner. The probe reads the VCO from 2 ns, where the tank has
its full swing and frequency, and the band check follows 1.5 ns after the band
change. A moved band settles 10 ns instead of 15 ns. After the first cycle
without a DND pulse the reference slides 100 ps in one cycle, and the sweep
ends three cycles after the first UPD pulse instead of four.

Three faster schemes were tried and dropped. A slide of 100 ps in every
cycle, fitted up to 500 ps wide pulses, read D 1 to 16 ps lower (tt 67.7,
slow 83.9, fast 60.5 ps at 16 um, runs s100_tt, s100_slow and s100_fast),
because pulses under about 150 ps shrink faster than the phase and the
fitted line depends on which widths it holds. Sliding 120 ps a cycle across
the whole quiet window put the first UPD pulse 182 ps wide at tt and read D
69.0 ps against 76 (run a1_tt). Reading the band check from 1.5 to 5 ns
after the change kept slow one band low, at 0.76 V on VCTRL (run a3_slow).
The D figure therefore still rests on the 80 to 300 ps fit at 50 ps a cycle
near both edges, and the run is 13 to 16 % shorter in simulated time, not
half.

## 4. Runs

The sign-off runs used eight samples a corner, `signoff sim
signoff/todsspll.toml dz --corner C -j 1 --samples 8` into build/sim/s8_tt,
s8_slow and s8_fast, on the schematic. The table gives the nominal run and
the range over the eight samples. All margins are in ps.

| corner | D nominal | o nominal | margin nominal | D samples     | o samples      | least margin |
|--------|-----------|-----------|----------------|---------------|----------------|--------------|
| tt     | 76.3      | 7.6       | 68.7           | 65.5 to 83.1  | -5.2 to 14.3   | 55.7         |
| slow   | 95.1      | 14.0      | 47.2           | 80.5 to 109.9 | -4.3 to 25.2   | 27.7         |
| fast   | 61.5      | -16.2     | 45.4           | 53.9 to 68.5  | -26.2 to -11.4 | 39.3         |

The least margin binds on the outer side at slow (sample 7, D 109.9 ps and
o 18.7 ps) and on the inner side at fast (sample 5). Mismatch spreads D more
at slow than at fast, so about 14 um would balance the least margins of the
eight samples near 35 ps. That length was not run.

Each run took 2.6 to 3.5 CPU minutes on a machine loaded with other work,
81 CPU minutes for the 27 runs. The former bench took 3.3 to 3.4 CPU minutes
a run on the same machine (runs base_tt, base_slow and base_fast), so three
samples a corner cost 40 CPU minutes. At that cost the shorter run allows
only three samples, and eight cost twice as much.

## 5. Flag trip point

The flag is set from copies of the pump's input chains on UPD and DND, which
this change leaves as they were, so the flag and the pump still see the same
pulse. The flag fixture of the model bench was run alone on the headers and
cells of the tt and fast runs above, at 15.5 um and at 8 um, and every run
stopped at 248.4 ns with a time step too small, at 8 um as well, so the
stop does not come from this change. The flag gap was therefore not measured
on this change. The model bench was not run.

## 6. Reverted

The 15.5 um resistors were taken back to 8 um. The helper pump passes no
pulse narrower than about 60 to 100 ps, and the flag now sets only where the
pump moves charge, so the helper first acts well past D. With D re-centred,
the model bench put the first charge of the flag fixture at 143.75 and
158.75 ps of error at tt and 193.75 and 216.25 ps at slow and -40 C, and the
SLIP bit's early trip at -170.5 ps there, past half a VCO period. The helper
then stays idle while the sampler pulls towards the next VCO edge, and 60 of
299 starts at slow and -40 C did not lock in 7.5 us (run lead/model_cold,
first set, schematic). The row's outer term, 156 ps - D - |o|, reads D where
the helper should read its first charge, so it did not see this.

The helper's idle margin therefore still rests on D at 8 um, judged on eight
samples a corner. The outer side that matters is the first charge, which a
helper pump that passes narrower pulses would bring nearer D; that was not
tried.
