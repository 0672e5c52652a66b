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

Figures over the 20 samples at tt on the schematic (run off_tt1 against the
lead's CI run):

| Figure                      | Before         | After          |
|-----------------------------|----------------|----------------|
| phase_error_ps, least       | -4.233         | -4.241         |
| phase_error_ps, greatest    | 0.598          | 0.589          |
| largest change in a sample  |                | 0.015 ps       |
| hold_delay_ps               | 745.0 to 765.0 | 745.0 to 765.0 |
| charge runs in each sample  | 4              | 4              |
| CPU minutes                 | 6 to 9         | 4.6            |
