* ============================================================================
* vco_behavioural.sp  behavioural VCO and divide-by-16 of the settling run
* ============================================================================

.subckt vco_behavioural VCTRL VCO_P VCO_N DIV VDD VSS

* ----------------------------------------------------------------------------
* Phase
* ----------------------------------------------------------------------------

* The phase is 2 pi vco_f0 t, written from time, plus an excess held on a node
* as picoseconds of lead. ngspice's tolerances act on node voltages, so a node
* holding the whole phase would lose picoseconds over a microsecond, while the
* excess stays within tens of ps of its start.
* The frequency follows VCTRL along the quadratic of the band probe, moved
* onto the settled free run (vco_fa at vco_v0).
bexcess  VSS     excess  i = (vco_fa + vco_fb*(min(max(v(VCTRL), 0.2), 1.6) - vco_v0)
+                        + vco_fc*(min(max(v(VCTRL), 0.2), 1.6) - vco_v0)^2 - vco_f0) / vco_f0
cexcess  excess  VSS     1p    $ one volt a picosecond of lead for a current of (f - f0)/f0
rexcess  excess  VSS     1e18  $ DC path only, a time constant of 1e6 s

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------

* Each side runs at its measured common mode and share of the differential
* swing, in phase with the differential zero crossing.
bvco_p   tank_p  VSS     v = vco_cm_p + vco_amp_p*sin(2*pi*(vco_f0*time + v(excess)*1e-12*vco_f0))
bvco_n   tank_n  VSS     v = vco_cm_n - vco_amp_n*sin(2*pi*(vco_f0*time + v(excess)*1e-12*vco_f0))
rvco_p   tank_p  VCO_P   {vco_rsource}  $ stiff, so the sampler sees the tank's level
rvco_n   tank_n  VCO_N   {vco_rsource}  $ same as VCO_P side

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* DIV rises div_cycles VCO periods after every sixteenth zero crossing, with
* the 20-80 % edge of the transistor divider's output (div_gain).
bdiv     DIV     VSS     v = v(VDD)/2*(1 + tanh(div_gain*sin(2*pi*(vco_f0*time + v(excess)*1e-12*vco_f0 - div_cycles)/16)))

.ends vco_behavioural
