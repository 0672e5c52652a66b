# Sampler load bench and the loop's spur

The reference spur of the loop is now read by the loop bench from its last 10
locked reference cycles. The dummy sampler's fault needs a bench that can run
at every corner, so the spur that the sampler's tank load gives on its own is
read by the short open-loop bench sampler_load.

## Loop bench

The loop bench runs until its last 40 cycles sit within 1 ps of their final
mean, as before. It then takes the edge-to-crossing offsets of the last 10
cycles and prints their largest distance from their mean as
spur_excursion_ps. Where that is above 1 ps, ref_spur_dbc and
spur_ripple_dbc are not printed and the bench says why on stderr, because an
unsettled run at slow read -43.3 dBc against -48.4 dBc settled. Otherwise
ref_spur_dbc comes from the VCO's zero crossings of those cycles and
spur_ripple_dbc from the VCTRL ripple times the gain of the preset's last
step.

The old spur mode passed only the crossings inside the window to the spur
function. They span a little less than ten reference periods, so the spur was
read over nine. The crossings now reach one past each end of the window, and
the spur is read over exactly ten periods.

## Sampler load deck

The deck contains ref_buf, ref_div2, pulser, sspd, gm_pump, vco_core with
cap_bank, the coil, div_buf, div16, bias, out_buf and duty_det, connected and
named as in pll_analog. It holds 429 MOSFETs against 1121 in the loop deck.
The helper's PFD and pump, the loop filter and cnt_div4 are left out, and DIV
carries the 12.5 fF of their input gates. SSPD_EN is low, so the pump steers
its output into its dump while its transconductor still loads the hold nodes.
VCTRL is forced through the 100 ohm test pad, so no pump ripple enters.

The band probe, the 200 ns settling run, the settled start and the second free
run are the loop bench's own, called on this deck. The preset then places the
hold at the VCO's zero crossing.

## Hold placement

The first version ran the measured cycles straight from the preset. At fast
the VCO then ran 120 to 160 ppm fast, and the hold slid from +1.4 to -5.4 ps
over the ten cycles, so the bench printed no figure (sampler_load at fast,
schematic). The preset's second free run samples the tank 20 to 90 ps away from the zero
crossing, and the sampler's pull on the VCO depends on that phase, so the
frequency at the zero crossing differs from the one the preset measured. The
VCO's slow nodes also move again after the preset's last VCTRL step.

The measured run now pauses in a low half of REF_IN after 60 ns. It corrects
VCTRL from the frequency of the three reference cycles before the pause and
delays the later reference edges by the last hold's distance from its zero
crossing. Moving the edges in a low half leaves the reference continuous. The
ten cycles start one reference period after the pause, and every hold in them
must lie within 5 ps of its zero crossing, or the bench prints no figure.

## Results

The table gives the sampler_load bench on the schematic with the correction
at each corner and at the slow and cold crossing of the crossings
configuration, and with the fault no_dummy_sampler applied to a copy at fast
and slow. One run was made for each line. The hold error is the mean
distance of the holds from their zero crossings over the ten cycles, and the
slide its change from the first hold to the last.

| Corner      | Band | VCTRL (V) | Hold error (ps) | Hold slide (ps) | Frequency error (ppm) | Spur (dBc) | CPU minutes |
|-------------|-----:|----------:|----------------:|----------------:|----------------------:|-----------:|------------:|
| tt          |    6 |    0.9206 |            1.19 |            2.08 |                 -34.2 |     -51.39 |        13.8 |
| slow        |    2 |    1.0682 |            0.45 |            1.06 |                 -29.1 |     -48.30 |        13.3 |
| fast        |   11 |    0.8451 |           -0.48 |           -0.36 |                  30.9 |     -47.65 |        15.6 |
| slow_cold   |    4 |    1.1259 |           -1.39 |           -2.27 |                  77.6 |     -49.86 |        11.1 |
| fast, fault |   13 |    0.8747 |            2.66 |            3.84 |                 -53.0 |     -42.38 |        12.8 |
| slow, fault |    3 |    0.9603 |            0.57 |            1.12 |                 -28.1 |     -36.58 |        11.9 |

Without its dummies the sampler loads the tank only while it tracks, the VCO
runs faster, and the probe picks a higher band. The row sampler_load_spur
fails at both corners by 2.6 and 8.4 dB. At slow and cold the sampler's load
gives -49.86 dBc. The closed loop was not run at that crossing.

The loop bench at tt read -51.69 dBc from the crossings and -86.83 dBc from
the ripple, with its last 10 cycles within 0.12 ps of their mean
(schematic). The open-loop figure at tt is 0.3 dB above it.

## Cost

The bench costs 13 to 16 CPU minutes a corner on this machine while the other
runs share it, against a target of about 4. The table gives the minutes of
each step.

| Step                 | Simulated | tt   | slow | fast |
|----------------------|-----------|-----:|-----:|-----:|
| Band probe           | 75 ns     | 2.2  | 2.4  | 3.0  |
| Settling run         | 200 ns    | 6.3  | 5.5  | 6.7  |
| Two release runs     | 8 ns      | 0.3  | 0.2  | 0.3  |
| Free run             | 60 ns     | 2.0  | 1.7  | 2.2  |
| Measured run         | 116 ns    | 3.2  | 3.4  | 3.4  |

In the same minutes the loop deck ran at 3.8 CPU s a simulated nanosecond
and this deck at 1.8. The loop deck ran at 1.5 in the sign-off run, so the
machine was about 2.5 times slower, and scaled by that factor the bench would
take 5 to 6 minutes (an estimate, not a run). The loop bench's presets take
three quarters of the time, and the settling run alone, whose 200 ns are set
by the VCO's AC-coupled nodes, takes over 40 %. A shorter settling run comes
with the repair of those nodes. Until then the target is missed.

The loop bench at tt took 52 CPU minutes in the same period and was stopped
by its 54-minute time-out during the model comparison, after its transistor
figures had been printed. signoff then reads all of its rows as not measured,
so the figures of the loop bench given here come from its log.
