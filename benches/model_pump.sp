* ============================================================================
* model_pump.sp  sampler and gm pump on a still input
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

* As in the loop bench, the reference idles at its mean level until it
* starts, because ref_buf's input is AC coupled.
vref     ref_src ref_idle  pulse(0 {vdd} {tdref} 100p 100p 2.4n 5n)
vidle    ref_idle 0        pwl(0 {vdd/2} {tdref} {vdd/2} {tdref+100p} 0)
rref     ref_src ref_in    50

vsspd_en ssp_src 0  {vdd}
rsspd_en ssp_src sspd_en  1k

* ----------------------------------------------------------------------------
* Sampling path as in pll_analog
* ----------------------------------------------------------------------------

xref_buf ref_in  refb  vdd 0                          ref_buf
xpulser  refb    strb  strbb strbd pump refp vdd 0    pulser
xsspd    tank_p  tank_n strb strbb strbd vs_p vs_n vdd 0  sspd
xgm_pump vs_p    vs_n  pump sspd_en ib_gm vout vdd 0  gm_pump
xbias    ib_gm   ib_cp ib_cmp vmid vdd 0              bias

* The PFD is REFP's own load; with DIV held low it never resets.
rdiv     0       div       1k
rflagclr 0       flag_clr  1k
xpfd_dz  refp    div   flag_clr upd dnd helper_flag vdd 0  pfd_dz
cflag    helper_flag 0  5f

cw_refb  refb    0  8f

* ----------------------------------------------------------------------------
* Still tank and forced VCTRL
* ----------------------------------------------------------------------------

* The tank is frozen at one differential level a step (sources vin_p and
* vin_n, written by the bench), each held for two reference periods. The
* pump's mirrors settle over about a nanosecond, longer than the 0.15 ns from
* the hold to the pump pulse, so only the second period of a step is read.
rtank_p  in_p    tank_p  100
rtank_n  in_n    tank_n  100

vout     vout    0  {vout}
