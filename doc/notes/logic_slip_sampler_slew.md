# A one-period slip outlasts the sampler pump's slew

The logic bench case slip_inside_one_window still fails with the design's
measured gains at tt. The loop model was given the figures that the model
bench printed at tt in the continuous-integration run of main, as
`params.typical()`, and the logic bench now runs on that set. With it, 16 of
the 17 cases pass and slip_inside_one_window fails with "LOCKED fell" (run
logic2 of this work). With the first-cut values of `params.nominal()` the
same case failed in the same way.

## Cause

After the VCO is delayed by one period, the helper sees an error of about
310 ps and pumps up for 18 reference periods, leaving 1.8 pC on the filter
(2.0 pC with the nominal values). That charge raises the VCO by about 4 MHz
after the phase is back, and only the sampler's pump can take it off again.
The gm pump is limited by its tail to 15.4 fC a period, so it needs more than
a hundred periods. Meanwhile the VCO runs ahead, the sampler's error reaches
-153 ps, near half a VCO period, and the helper's error passes -108 ps, its
down edge. The helper then fires down now and then from the 48th to the 81st
period after the slip, in the next two lock windows. The logic reads two flagged windows
after the first and returns to acquisition, as the rule for loss of lock asks.

The model's part in this is the ratio of the helper burst to the sampler
pump's limit, and both are the circuit's measured figures: the helper's
currents, dead zone and least pulses from the helper PFD and pump, and the
limit from the pump fit on a still tank. No fault was found in the model, so
the logic and the model were left as they are and the case stays a listed
miss. The logic cannot tell this burst from a real loss of lock without
giving up the two-window rule.

## Design changes tried on the model alone

The table below gives the model alone at the tt set with one change each. The
loop was locked through the model's own sequencer, slipped by one VCO period a
number of logic cycles after a lock window opened, and then watched for 16
windows. The case of the bench is the slip at the window's opening. A slip
later than about 7 logic cycles into a window puts the first burst into two
windows, so at most 8 of the 16 delays can pass. The lock time is the model's
from VMID in band 6.

| Change                        | Slip at opening | Delays that hold LOCKED | First burst, pC | Lock time, us |
|-------------------------------|-----------------|-------------------------|-----------------|---------------|
| none                          | lost            | 1 of 16                 | 1.78            | 1.47          |
| sampler pump limit x 1.5      | lost            | 4 of 16                 | 1.83            | 1.47          |
| sampler pump limit x 2        | held            | 8 of 16                 | 1.88            | 1.47          |
| sampler pump limit x 3        | held            | 8 of 16                 | 1.98            | 1.47          |
| sampler pump gain and limit x 2 | held          | 8 of 16                 | 1.89            | 1.47          |
| helper currents x 0.5         | held            | 2 of 16                 | 1.57            | 1.63          |
| helper currents x 0.25        | lost            | 0 of 16                 | 1.14            | 2.59          |
| C1 60 pF                      | held            | 3 of 16                 | 1.85            | 2.91          |
| C1 80 pF                      | held            | 7 of 16                 | 1.90            | 3.55          |

About twice the gm pump's tail current, which doubles its charge limit per
period, is the smallest change found that holds lock for every slip whose
burst fits into one window, without slowing acquisition. It was tried only
on the model; the pump circuit, its noise and the loop's spurs at that
current were not simulated. The figures come from the model, not from the
schematic.
