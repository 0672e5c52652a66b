* ============================================================================
* loop_vco.sp  VCO alone for the loop bench's band probe
* ============================================================================

* The VCO instance is named as in the loop deck's top level, so that the
* probe's operating point can guide the loop deck's VCO core.

* ----------------------------------------------------------------------------
* Supplies and band bits
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

vband0   b0_src  0  {band0*vdd}
vband1   b1_src  0  {band1*vdd}
vband2   b2_src  0  {band2*vdd}
vband3   b3_src  0  {band3*vdd}
rband0   b0_src  band0  1k
rband1   b1_src  band1  1k
rband2   b2_src  band2  1k
rband3   b3_src  band3  1k

* ----------------------------------------------------------------------------
* VCTRL forced through the test pad into the loop filter
* ----------------------------------------------------------------------------

vforce   force   0  {vctrl_force}
rforce   force   vctrl  {rforce}
cw_vctrl vctrl   0      15f
xfilt    vctrl   fpreset fmid vdd 0  loop_filter
vfpre    fpreset 0  0
vfmid    fmid    0  0.9

* ----------------------------------------------------------------------------
* VCO with its tank loads
* ----------------------------------------------------------------------------

xpll vctrl band0 band1 band2 band3 vco_p vco_n vdd vdd 0  vco_loaded
