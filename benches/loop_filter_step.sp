* ============================================================================
* loop_filter_step.sp  loop filter under the model bench's current step
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Filter under a current step
* ----------------------------------------------------------------------------

* The same fixture as in model_helper, alone: the 1 GOhm path only gives the
* operating point a DC level and moves the node by under a microvolt.
xfilt    fv  fpreset fmid vdd 0  loop_filter
vfpre    fpreset 0  0
vfmid    fmid    0  {vmid}
rfdc     fv      fmid  1g
ifilt    0       fv  pwl(0 0 {tfilt} 0 {tfilt+50p} {ifilt})
