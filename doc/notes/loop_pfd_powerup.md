# Helper pump fired from the PFD's power-up state

In the first closed-loop run at tt, the PFD's operating point came up with DND
high. With FLL_EN high from t = 0, the helper pump sank 0.8 mA for the 5 ns up
to the first REFP edge and pulled VCTRL from its preset of 0.81 V to 0.12 V.
The VCO slipped several cycles, the sampler caught a lock point one VCO period
away from the helper's, and the helper then fired a 180 ps UPD pulse on every
reference cycle against the sampler. This is the failure of design review R1,
reached here through the start-up rather than through the dead zone.

The helper pump must be enabled only after the PFD has seen reference edges,
which the sequence does because the PFD already runs during the band search.
The loop bench now raises FLL_EN after two reference cycles (12 ns), with the
PFD running from t = 0.

The figures come from closed-loop runs of the loop bench on the schematic at
tt while it was being written, before the sign-off run.
