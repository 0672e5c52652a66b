# Pump charge at fast buried under the filter's start

The model bench at fast (run model_fast of the model helper, schematic)
stopped with the pump charge missing its fit by 93 fC rms. Every period of
the sweep showed -630 to -330 fC, falling as an exponential, against a pump
signal of about 12 fC. At fast neither gmin nor source stepping finds the
operating point, and ngspice falls back to a 20 ns transient (optran). C1,
which settles through R in 160 ns, was left below VCTRL, and the source that
holds VCTRL charged it during the whole sweep.

The bench now adds the charge that C1 and C2 gain in each period, from
their voltages and the fitted capacitances, to the charge that the VCTRL
source takes, and fits a share of up to a fifth of C1's charge with the
detector to absorb the error of the fitted C1. An initial condition on C1's
node was tried and had no effect, because the transient operating point does
not hold it (C1 started at 0.32 V in run model_fast2).

The repeat at fast (run model_fast2) still missed the fit by 3.9 fC rms
after these corrections. The same lag gave +13 fC early in the sweep and
-3 fC late in it, so more of the circuit than C1 is still settling there,
and the fast corner gives no lock time yet.

A transient operating point of 200 ns instead of 20 ns was tried at fast
(run model_fast3) and stopped, because each of the bench's six transients
needs its own operating point and the first took about 7 minutes. A DC
operating point at fast, or a sweep started later, is still needed.
