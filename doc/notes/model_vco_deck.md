# Model bench on a VCO-only deck and on the helper's real drive

The model bench measured every block in one run of the whole analog deck,
with the band table, the helper pump and the filter as fixtures beside the
PLL, and the helper pump driven from ideal 100 Ohm edges and its own bias
copies. It took 10.6 CPU minutes at tt (run base_model_tt, schematic). The
bench now splits its runs by what each needs, and drives the helper pump
through pfd_dz.

## 1. Runs

Each group of figures now comes from the smallest deck that holds its
blocks, as the table shows. The wall times are those of run new_model_tt2
at tt.

| Deck                          | Content                                                          | Simulated        | Wall (min) |
|-------------------------------|------------------------------------------------------------------|------------------|-----------:|
| model_vco.sp                  | vco_loaded with the loop filter on VCTRL: band table, core power | 60 + 4 x 9 ns    |        0.5 |
| model_helper.sp               | helper_edges, pfd_dz, bias and helper_cp at three VCTRL levels, loop filter step | 24 ns |  1.3 |
| model_blocks.sp (pll_analog)  | divider timing at VMID, then the sweep of sampler, pump and helper PFD | 20 + 110 ns |        4.3 |
| model_pump.sp                 | sampler and gm pump on a still tank                              | 208 ns           |        1.2 |
| model_vco.sp, lock band       | core power where the lock band is not the sweep band             | 24 ns            |        0.1 |

The band table from the VCO alone agrees with the whole deck's to 0.04 %
in every band and level (base_model_tt against new_model_tt2), because the
sampler's load in vco_loaded is that of all but one VCO period of each
reference cycle. The VCO core's supply power at the lock band and VMID is
printed as vco_power_mw: 6.28, 5.02 and 7.87 mW at tt, slow and fast (runs
new_model_tt2, new_model_slow, new_model_fast).

## 2. Helper pump parameters

The helper fixture gives each copy its own REFP and DIV edges from kit
inverters, with DIV through a copy of pfd_dz's REFP replica (helper_edges),
so that equal source edges sit at the PFD's lock point at every corner and
a source spacing is a helper error. Spacings of 0.7 and 1.7 ns give UPD and
DND pulses of 672 and 1672 ps at tt. Each pump takes IB_CP from its own bias
instance. The parameters now mean the following.

| Parameter          | Meaning                                                                          |
|--------------------|----------------------------------------------------------------------------------|
| icp_up, icp_down   | charge of the long less the short pulse over their UPD or DND width difference, interpolated to the lock point's VCTRL |
| lost_up, lost_down | UPD or DND width at half swing less the short pulse's charge over the current, at the lock point's VCTRL |
| least pulses       | narrowest UPD and DND width that pfd_dz puts out, from the sweep on the running VCO |
| dead zone, offset  | from the same sweep, by the dz bench's definition                               |

The currents moved by less than 0.2 % against the ideal drive at tt. Each
lost width grew by 7 to 10 ps, because pfd_dz's output inverters give a
slower edge than the ideal source (base_model_tt against new_model_tt2).

## 3. Figures that moved

The table lists every figure at tt that moved by more than 2 % against the
unchanged bench (base_model_tt against new_model_tt2).

| Figure                      | Before  | After   | Cause |
|-----------------------------|--------:|--------:|-------|
| lost_up_ps (lock point)     | -16.3   | -6.7    | real UPD edges from pfd_dz |
| lost_down_ps (lock point)   | -39.4   | -32.0   | real DND edges from pfd_dz |
| lost_up_mid_ps (0.9 V)      | -19.5   | -10.9   | as above, 7 to 10 ps more at every side and level |
| pump_charge_fc_per_mv       | 0.0779  | 0.0808  | pump measured at the locking slope's common mode, 1.286 V against 1.295 V |
| pump_zero_mv                | 12.5    | 11.9    | as above |
| dead_zone_ps                | 54.7    | 52.5    | sweep's time steps, see below |
| helper_offset_ps            | 13.7    | 15.5    | as above |
| helper_idle_margin_ps       | 39.1    | 35.1    | as above |
| least_up_pulse_ps           | 72.5    | 74.1    | as above |
| crossover_mhz               | 8.81    | 9.02    | pump gain |
| band_fit_residual_mhz       | 1.31    | 1.18    | band table from the VCO deck |
| lock_time_us                | 2.43    | 2.43    | unchanged, worst case now at 10 MHz instead of 25 MHz |

The sweep on the whole deck is set up as before, but the deck no longer
carries the fixtures' sources, whose edges set time points in the sweep as
well. Its held voltages moved by up to 15 mV at single holds, and the dead
zone's fit by 2 ps.

The pump used to be measured at the median common mode of the holds near
the sampler's zero on both slopes, which differ by about 80 mV. One hold
that crossed the edge of that band in the first run of the split bench
(new_model_tt1) moved the median from 1.295 to 1.327 V and the pump's gain
by 12 %. The common mode is now taken from the holds on the slope where the
loop locks, the one where the sweep's own pump charge rises with the lag,
which gave 1.286 V in both the old and the new sweep.

At fast lock_time came to 2.43 us against 2.59 us in the last sign-off run
(new_model_fast). At slow it moved from 3.07 to 7.5 us, which the note on the
helper pump on the real drive explains.

## 4. Cost

The table gives the CPU minutes of each run. The machine carried five to
seven other runs during the later ones, which made the same 510 ns closed
loop of the loop bench take 1.44 times as long as in the baseline, so the
figures after the change read high.

| Corner | Before                      | After                        |
|--------|-----------------------------|------------------------------|
| tt     | 10.6 (base_model_tt)        | 7.2 (new_model_tt1), 8.0 (new_model_tt2) |
| slow   | 13.7 (base_model_slow)      | 6.9 (new_model_slow)         |
| fast   | 11.8 (run mb/fast of the note on the mended VCO) | 8.5 (new_model_fast) |

The whole deck's timing run and sweep are now about 60 % of the bench. They
hold the sampler, pump and helper PFD on the running VCO and were not cut.
