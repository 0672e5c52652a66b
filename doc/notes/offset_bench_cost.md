# Offset bench cost

## Cause

The offset bench took 6 to 9 CPU minutes a corner for its 20 mismatch
samples. Each sample ran two start runs of 11.9 ns and four or five charge
runs of 15.6 ns, all at a 6 ps step. The first start run found the hold
instant of the third reference cycle, and the second repeated it with the
unloaded tank crossing on that instant to measure the sampler's delay of
the crossing. Each charge run integrated the pump current over the whole
third cycle, although the pump pulse is over within 2 ns of its start.

## Fix

One start run of 6.9 ns now measures the hold instant of the second cycle
and the crossing delay there, with the tank at the default hold. The strobes
repeat within 0.2 ps from cycle to cycle, and the delay measured away from
the hold instant differed by under 1 ps from the delay measured on it (hand
runs at tt and slow, nominal and sample 1). The search then starts as before.
The charge runs stop 2.5 ns into the third cycle and integrate the pump
current over that half. The second half carried under 0.25 fC in hand runs
at tt, slow and fast, against about 1.7 fC for each ps of VCO shift.

## Results

Figures over the 20 samples on the schematic (runs off_tt1, off_slow1 and
off_fast1 against the lead's CI run), before and after:

| Figure                           | tt           | slow           | fast           |
|----------------------------------|--------------|----------------|----------------|
| phase_error_ps, least, before    | -4.233       | -7.370         | 0.511          |
| phase_error_ps, least, after     | -4.241       | -7.243         | 0.529          |
| phase_error_ps, greatest, before | 0.598        | -1.765         | 5.924          |
| phase_error_ps, greatest, after  | 0.589        | -1.751         | 5.910          |
| largest change in one point      | 0.015 ps     | 0.13 ps        | 0.21 ps        |
| hold_delay_ps                    | unchanged    | within 0.01 ps | within 0.01 ps |
| charge runs in a sample          | 4, as before | 4 or 5         | 4 or 5         |
| CPU minutes, after               | 4.6          | 5.7            | 6.8            |

The changes at slow and fast come mostly from the search path. The search
stops once its next secant step is under 1 ps and applies that step, so a
start a fraction of a ps away ends on another secant and reads up to 0.2 ps
apart. The charge left out with the second half of the cycle is about
0.02 fC at fast. The CPU minutes were taken while the machine ran about
seven other simulations, which slows each one.
