# Model bench sweep missed the dead zone

The model bench at tt failed with no UPD pulse to fit (run model_tt). Its
sweep sets the reference delay from the divider's phase, measured in a first
transient, so that REFP slides across DIV through the dead zone. In the sweep
DND stayed high for 1.5 ns every cycle and UPD never fired.

The divider did not start in the same state in the two transients. A repeat
of the first 7 ns with the same deck gave the first DIV edge at 6.06 ns in
the transient that follows the operating point and at 4.80 ns in every
transient after a `reset`, whatever the reference delay. The sweep, which
follows a reset, found DIV four VCO periods earlier than the first run had
measured it.

The first transient now also follows a reset, so every transient of the
bench starts the divider alike. The repeat run at tt (run model_tt1 of the
model helper, schematic) fitted a dead zone of 74.2 ps and a helper offset
of 21.5 ps from its sweep.
