# Helper left running in the failed state

The failed state kept FLL_EN high and VCTRL_PRESET low, as the first plan
asked, so that the loop stayed in its band with the helper running. With the
reference outside every band, or after an acquisition time-out, the helper
then pulls VCTRL into a rail at 0.8 mA, where the varactor is stressed (review
case W1). The cocotb case reference_outside_bands checked that FLL_EN stayed
high.

The failed state now holds VCTRL_PRESET high and FLL_EN and SSPD_EN low, and
the model's sequencer does the same. A trim failure is left out of this,
because the loop is locked then and only CLK_READY is withheld. The cases
reference_outside_bands, count_clock_stopped, helper_never_quiet and
count_clock_resumed_after_restart check the pins in the failed state, and
duty_trim_at_range_end checks that the loop is kept (run logic/final, RTL on
Icarus with the loop model, no schematic).
