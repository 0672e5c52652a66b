# Cause of the model's miss at slow and fast

The loop bench compares the model with the transistor loop on the phase step
that its presets set up, and the model starts from the free VCO's error over
the 25 ns before the enables. Rerun on the current design, the loop bench gave
model_error_pct = 9.2 % at tt (run base_tt of the work on the two-run bench),
23.0 % at slow (run base_loop_slow) and 65.4 % at fast (run base_loop_fast),
as in the last CI run. Every figure below is from the schematic.

The cause at both corners is the sampler's pull on the tank, which depends on
where the sampler samples. The model has no such path. The bank's drift and
the varactor's settling are too small to explain either miss.

## 1. Direct test

Each corner's loop deck was run twice more from the closed loop's own start
(the presets' settled nodes and VCTRL, the filter released, both pumps off)
for 200 ns (runs free_tt, free_slow and free_fast). The two runs differ only
in the reference delay. Run A keeps the loop's own delay, so the sampler
starts at the loop's step. Run B has the reference 45 ps earlier, which puts
the sampler within about 15 ps of its lock point. With SSPD_EN and FLL_EN low
the strobes, the sampler and the PFD still run, so a difference between the
two frequencies at the same time comes from where the sampler samples. The
table gives the 10 ns window from 100 ns, about 40 ns after the enable time.

| Figure | tt | slow | fast |
|---|---|---|---|
| Sampler error, run A (ps) | -43.8 | -49.0 | -9.5 |
| Sampler error, run B (ps) | -1.0 | 14.1 | 15.0 |
| Free VCO error, run A (ppm) | -45.2 | -2.2 | -282.2 |
| Free VCO error, run B (ppm) | -6.5 | -275.1 | -96.5 |
| Pull, B less A over their errors (ppm/ps) | +0.9 | -4.3 | +7.6 |

The pull holds from 60 to 170 ns within -4.1 to -4.5 ppm/ps at slow and 0.8 to
1.0 ppm/ps at tt. At fast it stays between 7.2 and 7.6 ppm/ps up to 100 ns and
falls to 4.9 ppm/ps at 170 ns as run B's error grows past 15 ps, so it
flattens there. A positive pull makes a late VCO run faster, as the pumps do.
At slow it has the other sign and works against the pumps.

In run A at slow the bank's switch nodes and the varactor channels stayed
within 0.2 mV from 60 ns on, and VCTRL on the released filter fell by 0.2 mV,
while the free VCO's error moved from +10 to about 0 ppm. At tt the varactor
channels crept up by 0.2 mV after 60 ns and both runs drifted alike by -0.1 to
-0.15 ppm/ns. Neither comes near the pull, which is hundreds of ppm over the
step.

The strobe is 407 ps wide at slow, 309 ps at tt and 239 ps at fast (review
case W10), so at slow and fast the main sampler reconnects away from the hold
phase that the dummy samplers assume. That fits the pull's size and sign at
the three corners, but it was not tested apart.

## 2. The loop's own VCO law

The closed loop's frequency in each reference period was fitted against its
VCTRL, averaged over that period's whole VCO cycles, and its sampler error.
The lagging part follows VCTRL through a first-order lag.

| Fit | tt | slow | fast |
|---|---|---|---|
| K_vco alone (MHz/V), rms (kHz) | 124.8, 31 | 108.0, 241 | 132.0, 102 |
| K_vco and pull (MHz/V, ppm/ps), rms (kHz) | 125.6, -0.2, 31 | 131.1, -6.2, 63 | 110.4, +6.7, 17 |
| K_vco at once, lagged part and its lag, pull, rms (kHz) | 105 + 20 in 10 ns, +0.3, 24 | 97 + 31 in 15 ns, -4.4, 15 | 107 + 3 in 10 ns, +6.8, 16 |

At slow and fast the pull is needed to fit the loop at all, and the loop's
pull agrees with the direct test. The total K_vco agrees within 6 % with the
settled lock run of the model bench on the lock band (118, 130 and 104 MHz/V,
section 4).

## 3. The model with the pull

The comparison was rerun offline on the same three trajectories (runs
offline_tt, offline_slow and offline_fast), with the gains that the loop bench
measured in each loop's band, refitted by this work's pump fit, and a pull
term added to the model's VCO. The lagging part is the lock run's, with a 10
ns lag. The free VCO's error before the enables holds the pull at the start
phase, so with the pull the model starts that much closer to its lock VCTRL.

| Model | tt | slow | fast |
|---|---|---|---|
| As in the loop bench (band table's K_vco; 9.2, 23.0 and 65.4 % there) | 9.1 % | 23.0 % | 65.7 % |
| Settled K_vco | 16.6 % | 24.0 % | 47.8 % |
| Band table's K_vco and the pull (+0.9, -4.3, +7.0 ppm/ps) | 8.9 % | 11.9 % | 8.4 % |
| Settled K_vco and the pull | 14.2 % | 16.9 % | 13.3 % |
| Settled K_vco with its lagging part, and the pull | 11.1 % | 13.7 % | 11.3 % |

The pull brings slow and fast within the specification's 20 %. At slow it
makes the loop less damped, and the transistor loop's overshoot of 15.3 ps is
matched only with it (4.4 ps without, 9.9 to 12.5 ps with; 12.5 ps and 10.7 %
with the lag of the loop's own fit). At fast the free VCO was -362 ppm off
before the enables with the sampler 25.5 ps early, and about -180 ppm of that
is the pull. Without the pull term the model took all of it as a VCTRL offset
and overshot by 18 ps. The preset's secant gain of 54 MHz/V at fast comes from
the same pull, because its two free runs sample at different phases.

The settled K_vco, which the loop's own fit confirms, leaves the model 3 to 5
points further from the transistors than the band table's lower slope. Some
other part of the transistor loop is slower than the model, most likely the
pump's mirrors that still carry part of the previous period's held voltage. It
was not found here.

## 4. K_vco at the lock point

The table gives each measure of the lock band's K_vco, in MHz/V.

| Measure | tt (band 6) | slow (band 2) | fast (band 11) |
|---|---|---|---|
| Band table carried over from band 7, at its lock point (model bench before this work) | 105.5 | 119.8 | 86.9 |
| Band table read on the lock band alone, at the loop's VCTRL (loop bench's comparison) | 112.7 | 111.1 | 91.8 |
| Band probe, 8 to 15 ns after start | 105.8 | 117.2 | 96.5 |
| Preset secant of the two free runs | 107.4 | 112.5 | 54.5 |
| VCO alone, 100 mV step about the lock point, settled | 118.5 | 125.1 | 104.1 |
| Lock run of the model bench, settled (runs model_tt3, model_slow3, model_fast3) | 118.4 | 129.8 | 104.0 |
| Lock run, 1 to 4 ns after its step | 97.2 | 108.6 | 85.2 |
| Closed loop's own fit, with the pull | 125 | 128 | 110 |

The VCO alone was run for 330 ns with VCTRL stepped by 100 mV at 200 ns
(scratch decks of vco_loaded with the loop filter on VCTRL, runs step_tt,
step_slow and step_fast), and fresh 240 ns runs at the upper level read the
same settled frequency within 0.15 MHz, the 1.2 mV that VCTRL still lacked
after the step. After the step the frequency moves by 0.82 to 0.85 of its
settled step at once and settles with a time constant of about 10 ns, while
the varactor channels, pushed 2.5 to 10 mV by the gate step, relax through
their bias. The loop at 4 MHz sees the settled slope with 2 to 5° of added lag
(the lock run's lagging part and the loop's own fit). The figures of 102, 97
and 93 MHz/V given in the issue for such a run were not reproduced.

The band tables read 5 to 16 % low. They read each level 4.5 to 9 ns after its
step and within 60 ns of the start, before the varactor's channels and the
VCO's AC-coupled nodes settle, and the model bench's table carried band 7's
curve over to the lock band. The preset's secant mixes VCTRL with the
sampler's pull. The model bench now runs the lock band again alone, 50 mV
under the table's lock point for 100 ns and 50 mV over it for 60 ns, and pins
the table to that slope and to the settled lock VCTRL (kvco_lock_mhz_per_v,
lock_vctrl_v).

## 5. What the comparison in lock needs

For ten transistor cycles started in lock from a small error, the model needs
the settled K_vco at the lock point and the pull as a term from the sampler's
error to the VCO's frequency. The model's start must treat the free VCO's
error at the start phase as the pull there. A 15 ps start error carries -65
ppm at slow and about +105 ppm at fast from the pull alone. The pull has to be
measured at each corner on the whole deck, for instance by two short free runs
from the settled presets with the reference 45 ps apart and the pumps off, as
above. The model bench's sweep slides the sampler too fast and too soon after
the start to give it.

In the linear loop the pull is a pole of the VCO, at about 0.7 MHz in the
right half plane at slow and 1.1 MHz in the left half plane at fast. At a 4
MHz crossover that moves the phase margin by about 10° at slow (lost) and 15°
at fast (gained). This estimate comes from the pull's size alone and was not
run on the model.
