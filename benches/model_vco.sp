* ============================================================================
* model_vco.sp  VCO alone for the model bench's band table
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and band bits
* ----------------------------------------------------------------------------

* The core has a supply of its own, so that its power is read apart from the
* tank's loads.
vdd      vdd     0  {vdd}
vddc     vddc    0  {vdd}

vband0   b0_src  0  {band0*vdd}
vband1   b1_src  0  {band1*vdd}
vband2   b2_src  0  {band2*vdd}
vband3   b3_src  0  {band3*vdd}
rband0   b0_src  band0  1k
rband1   b1_src  band1  1k
rband2   b2_src  band2  1k
rband3   b3_src  band3  1k

* ----------------------------------------------------------------------------
* VCTRL: steps through the test pad into the loop filter
* ----------------------------------------------------------------------------

* The filter is kept on VCTRL, as in the loop, because it carries the
* varactor's VCO-rate current.
vforce   force   0  pwl(0 {vmid} {tstep} {vmid} {tstep+0.2n} {vstep1} {tstep+tdwell} {vstep1}
+                       {tstep+tdwell+0.2n} {vstep2} {tstep+2*tdwell} {vstep2}
+                       {tstep+2*tdwell+0.2n} {vstep3} {tstep+3*tdwell} {vstep3}
+                       {tstep+3*tdwell+0.2n} {vstep4} {tstep+5*tdwell} {vstep4})
rforce   force   vctrl  100
cw_vctrl vctrl   0      15f

xfilt    vctrl   fpreset fmid vdd 0  loop_filter
vfpre    fpreset 0  0
vfmid    fmid    0  {vmid}

* ----------------------------------------------------------------------------
* VCO with its tank loads
* ----------------------------------------------------------------------------

xvl vctrl band0 band1 band2 band3 vco_p vco_n vdd vddc 0  vco_loaded
