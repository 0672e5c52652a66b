# The helper's flag trips ahead of the pump, and acquisitions park there

In pfd_dz the flag's stretcher hangs on the lead gates' outputs (lupn, ldnn)
through inverters of its own, so that it catches the runts that UPD and DND,
loaded by the pump's drivers, round off (note "Narrow helper pulses missed by
the flag"). HELPER_FLAG therefore sets neither at the dead zone's edge D nor
only when a pulse leaves the PFD. It sets in between, past D by a margin that
a fixture of the model bench now measures, and 12 to 23 ps of error before the
first pulse reaches half swing on UPD or DND. The loop model had taken the
flag to trip with the PFD's least pulse, and review case X1 read it as
tripping at D.

## Flag fixture

The fixture drives helper_edges and pfd_dz, with helper_cp as the load of UPD
and DND, by pairs of edges 4 ns apart, each spaced by a helper error of 40 to
160 ps in 5 ps steps and then 200 to 300 ps, each way, with FLAG_CLR high
between pairs. It fits its own dead-zone edge from the pulse widths as the dz
bench does, and the margin is the flag's trip point less that edge. The model
adds the margin to the sweep's D, which is measured on the real drive. The
figures below come from the schematic.

| Corner | Run         | Fixture's D | Flag trips, up / down | First pulse, up / down | Margin, up / down |
|--------|-------------|-------------|-----------------------|------------------------|-------------------|
| tt     | model_tt2   | 48.0 ps     | 77.5 / 82.5 ps        | 95 / 100 ps            | 31.0 / 33.0 ps    |
| slow   | model_slow2 | 71.8 ps     | 102.5 / 107.5 ps      | 125 / 125 ps           | 33.0 / 33.5 ps    |
| fast   | model_fast1 | 39.2 ps     | 67.5 / 67.5 ps        | 80 / 85 ps             | 29.3 / 27.4 ps    |

A scratch run of pfd_dz at tt in 4 ps steps of error and 2 ps time steps
(probe_flag of this work) agreed: the flag set between 76 and 80 ps up and 80
and 84 ps down, and the first pulse came between 92 and 96 ps each way.

## Acquisitions that park

Between the flag's trip point and the first pulse the flag is set in every
period and the pump moves no charge. The helper ends its pull-in where its
pulses stop, which is inside that band, and with the sampler off nothing moves
the phase but the frequency error that is left. The windows stay flagged and
the sequencer does not hand over. In the model bench this left 24 of 253
starts unlocked after 7.5 us at tt (run model_tt2), 64 of 299 at slow
(model_slow2) and 13 of 253 at fast (model_fast1), and lock_time reads 7.5 us
at every corner. Rerun on the printed figures of model_tt1 (the same gains)
with the flag at the least pulse, the model locked every start in 2.43 us. One
start of the tt sweep, on frequency with the helper's error at 87 ps, never
moves at all. Which acquisitions park depends
on the last digits of the gains: the handovers from VMID parked in four of
five cases in model_tt2 and in none when the model was rerun on the printed,
rounded figures.

The model's band is not the fixture's. Its least pulses come from the sweep's
50 ps steps, 75.5 and 26.1 ps at tt against 47 and 52 ps past the edge on the
fixture, so the model's band is 44 ps wide on the up side at tt and missing on
the down side. The fixture's band is 12 to 23 ps wide on either side at every
corner, so the circuit can park as well.

## Changes tried on copies of pfd_dz

Two changes of the stretcher were run on the tt fixture in a scratch copy
(probe_flag, lean_a and lean_b, 6 ps time steps), neither kept.

| Stretcher input | Flag trips | First pulse |
|-----------------|------------|-------------|
| lead gates through inv_1, as built | 75 to 85 ps | 90 to 100 ps |
| UPD and DND straight on the nfets | 100 to 110 ps | 85 to 90 ps |
| UPD and DND through two inv_1 | 110 to 120 ps | 85 to 95 ps |

Both move the flag past the first pulse, which ends the parking but leaves a
band in which the helper pumps without a flag (as in the note on narrow
pulses, at fast). The fix belongs in pfd_dz or helper_cp: the pump must take
the same pulse that the flag sees, for instance both driven from the
stretcher's sharpened node, or the flag set from the pump's own switch. It is
not made here, since analog/ belongs to other work.
