* ============================================================================
* vco_behavioural_check.sp  behavioural VCO at a fixed VCTRL
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and VCTRL
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}
vforce   vctrl   0  {vctrl_force}

* ----------------------------------------------------------------------------
* Oscillator with the sampler's wire loads
* ----------------------------------------------------------------------------

xvco     vctrl   vco_p  vco_n  div  vdd  0  vco_behavioural
cw_vco_p vco_p   0  6f
cw_vco_n vco_n   0  6f
cw_div   div     0  5f
