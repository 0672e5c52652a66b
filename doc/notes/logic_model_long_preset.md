# Helper lost after a long preset in the loop model

In the logic bench on Icarus, every case that runs the band search before
acquisition failed to lock (nominal_start, search_target_in_lower_half,
search_target_in_upper_half, reset_mid_sequence). The sequence retried the
search once and ended with CAL_FAIL and ACQUIRE_TIMEOUT. The same band locked
in 1.5 to 1.8 µs when the model was started at FLL_EN.

The cause is in the loop model. During the 60 µs of start-up and search the VCO
runs off target with VCTRL preset, and the model's lag grows to about 1000 VCO
cycles. The helper's error was taken as that lag divided by the present VCO
frequency, less the PFD's lost reference periods as time. A 1 % change of the
VCO frequency then moves the helper's error by about 3 ns, so the helper never
settled. Run alone, the model failed in the same way after 12,000 reference
periods of preset, and still locked after 1000.

Taking the PFD's lost periods out in VCO cycles before the division, as
(lag - lost periods x 16) / f_vco, fixes it in a local trial of the model: the
four cases then pass, and the model alone locks in bands 7, 8 and 9 after 12,000
reference periods of preset. The fix belongs in model/loop.py and is not made
here.

The fix is now made in model/loop.py, and the four cases pass on the logic
bench (run of `signoff sim signoff/todsspll.toml logic -j 1` after the fix).
