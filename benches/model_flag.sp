* ============================================================================
* model_flag.sp  helper flag against the PFD's pulses
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and enables
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}
vffll    ffll    0  {vdd}

* ----------------------------------------------------------------------------
* Helper PFD with the pump as its load
* ----------------------------------------------------------------------------

* The sources fref, fdiv and fclr are written by the bench. Each pair of
* edges is spaced by the helper error that it stands for, and FLAG_CLR is
* pulsed between pairs, so HELPER_FLAG shows each pair's verdict alone.
xfe      fref fdiv frefp fdivp vdd 0  helper_edges
xfpfd    frefp fdivp fclr fup fdn fflag vdd 0  pfd_dz
xfcp     fup fdn ffll fcp fv vdd 0  helper_cp
vfv      fv      0  {vmid}

* The pump is only the load of UPD and DND here, so a plain unit current
* feeds it in place of the bias block.
ifcp     vdd     fcp  20u

* Wire loads as in pll_analog
cw_fup   fup     0  2f
cw_fdn   fdn     0  2f
cw_ffl   fflag   0  25f
cw_fcp   fcp     0  10f
