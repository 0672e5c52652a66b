# Pump charge per cycle spoiled by the varactor's current

The model bench takes the gm pump's charge in each reference period from the
current in the source that holds VCTRL. That current carries about 0.15 mA
at the VCO frequency, drawn by the varactor from the tank swing. Integrated
over a fixed 5 ns window, which ends at any point of a VCO cycle, it adds up
to 8 fC to each period's charge, against a saturated pump charge of about
12 fC. The fit of the detector then missed its points by 3.4 fC rms at tt
(run model_tt, schematic).

The window now runs between two rising VCO zero crossings a whole number of
periods apart, so the varactor's current cancels. At tt the fit then misses
by 1.7 fC rms and gives 45 fC/rad with a 12 fC limit (run model_tt1 of the
model helper, schematic).
