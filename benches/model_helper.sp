* ============================================================================
* model_helper.sp  helper PFD, pump and loop filter of the model bench
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}
vhfll    hfll    0  {vdd}
rflagclr 0       hclr  1k

* ----------------------------------------------------------------------------
* Helper PFD and pump, one copy per VCTRL level, each with its own bias
* ----------------------------------------------------------------------------

* The sources href and hdiv are written by the bench. Each pair of their
* edges is spaced by the helper error that it stands for, and pfd_dz turns
* the spacing into the UPD or DND pulse that the pump sees.
xhe_lo   href hdiv hrefp_lo hdivp_lo vdd 0  helper_edges
xhpfd_lo hrefp_lo hdivp_lo hclr hup_lo hdn_lo hflag_lo vdd 0  pfd_dz
xhb_lo   hgm_lo hcp_lo hcmp_lo hmid_lo vdd 0  bias
xhcp_lo  hup_lo hdn_lo hfll hcp_lo hv_lo vdd 0  helper_cp
vhv_lo   hv_lo   0  {vwin_lo}

xhe_mid   href hdiv hrefp_mid hdivp_mid vdd 0  helper_edges
xhpfd_mid hrefp_mid hdivp_mid hclr hup_mid hdn_mid hflag_mid vdd 0  pfd_dz
xhb_mid   hgm_mid hcp_mid hcmp_mid hmid_mid vdd 0  bias
xhcp_mid  hup_mid hdn_mid hfll hcp_mid hv_mid vdd 0  helper_cp
vhv_mid   hv_mid  0  {vmid}

xhe_hi   href hdiv hrefp_hi hdivp_hi vdd 0  helper_edges
xhpfd_hi hrefp_hi hdivp_hi hclr hup_hi hdn_hi hflag_hi vdd 0  pfd_dz
xhb_hi   hgm_hi hcp_hi hcmp_hi hmid_hi vdd 0  bias
xhcp_hi  hup_hi hdn_hi hfll hcp_hi hv_hi vdd 0  helper_cp
vhv_hi   hv_hi   0  {vwin_hi}

* Wire loads as in pll_analog
cw_up_lo   hup_lo    0  2f
cw_dn_lo   hdn_lo    0  2f
cw_fl_lo   hflag_lo  0  25f
cw_cp_lo   hcp_lo    0  10f
cw_up_mid  hup_mid   0  2f
cw_dn_mid  hdn_mid   0  2f
cw_fl_mid  hflag_mid 0  25f
cw_cp_mid  hcp_mid   0  10f
cw_up_hi   hup_hi    0  2f
cw_dn_hi   hdn_hi    0  2f
cw_fl_hi   hflag_hi  0  25f
cw_cp_hi   hcp_hi    0  10f

* ----------------------------------------------------------------------------
* Loop filter under a current step
* ----------------------------------------------------------------------------

* The 1 GOhm path only gives the operating point a DC level; it moves the
* node by under a microvolt during the step.
xfilt    fv  fpreset fmid vdd 0  loop_filter
vfpre    fpreset 0  0
vfmid    fmid    0  {vmid}
rfdc     fv      fmid  1g
ifilt    0       fv  pwl(0 0 {tfilt} 0 {tfilt+50p} {ifilt})
