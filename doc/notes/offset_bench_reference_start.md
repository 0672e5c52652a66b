# Offset bench lost a strobe in one mismatch sample

The offset bench now drives REF_IN through ref_buf, with ref_div2 as the
other load on REFB, so that the delay from REF_IN to the hold instant
(755 ps at tt, nominal sample on the schematic) can be printed beside the
phase error. Its first run over 20
mismatch samples at tt failed in sample 17. The hold instant was taken as the
third falling edge of STRB, and that sample had only two before the end of
the first run.

ref_buf's first stage is biased at its own trip point, so at the operating
point its later stages sit high or low according to their mismatch. The
reference started at its mean level and rose at 0.2 ns. In sample 17 REFB
started high, the first rising edge of REF_IN gave no edge on REFB, and the
pulser fired once less. A plain ngspice rerun of the same deck, without the
sign-off's compatibility settings, did not show it, because its operating
point came out the other way.

The reference now falls to its low level at once and rises first at 0.6 ns,
so REFB is low before the first edge in every sample. The hold instant and
the reference edge are found from a fixed time rather than by counting
edges. The measure levels and bounds are also given as numbers expanded from
the vectors, as in the dz bench, instead of expressions such as vdd/2.

# Offset search ran away at the slow corner

The next run at slow found no zero-charge point in 17 of 20 samples. The net
charge is linear in the VCO shift only within a few ps of zero and saturates
at about 15 fC beyond. The tank's lag was measured at a crossing 100 ps
after the hold instant rather than at it, and the search started in
saturation (14.6 fC in the first run of sample 1). Its first step assumed
0.5 fC/ps against about 2 fC/ps, so it overshot into saturation on the other
side, and secant steps between two saturated points then ran off by ns.

The lag is now measured in a second short run with the unloaded crossing on
the hold instant. Each step is limited to 6 ps, and once both signs of charge
have been seen, a step that leaves their bracket is replaced by its midpoint.
The first slope is taken as 1.6 fC/ps, and the first point still needs one
measured slope. With these changes the nominal sample at slow takes two runs
at mid-rail and gives -4.2 ps (offset bench on the schematic). Every sample
at tt, slow and fast now converges in four or five charge runs over the
three VCTRL points, after the two short start runs.
