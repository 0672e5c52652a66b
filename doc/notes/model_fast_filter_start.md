# Pump charge at fast buried under the filter's start

The model bench at fast (run model_fast of the model helper, schematic)
stopped with the pump charge missing its fit by 93 fC rms. Every period of
the sweep showed -630 to -330 fC, falling as an exponential, against a pump
signal of about 12 fC. At fast neither gmin nor source stepping finds the
operating point, and ngspice falls back to a 20 ns transient (optran). C1,
which settles through R in 160 ns, was left below VCTRL, and the source that
holds VCTRL charged it during the whole sweep.

C1's node now starts at VMID by an initial condition, and the bench adds the
charge that C1 and C2 gain in each period, from their voltages and the
fitted capacitances, to the charge that the VCTRL source takes. Any current
that only charges the filter then cancels.
