* ============================================================================
* model_blocks.sp  block fixtures of the model bench
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

* ----------------------------------------------------------------------------
* PLL top level: reference, controls and the VCTRL force
* ----------------------------------------------------------------------------

* The reference period and delay are set per run, so that the sweep of the
* dead zone starts where the divider's edge is known. The reference idles at
* its mean level until it starts, because ref_buf's input is AC coupled
* (80 ns) and a start from 0 V moved the strobe by about 10 ps a cycle.
vref     ref_src ref_idle  pulse(0 {vdd} {tdref} 100p 100p {tper/2 - 100p} {tper})
vidle    ref_idle 0        pwl(0 {vdd/2} {tdref} {vdd/2} {tdref+100p} 0)
rref     ref_src ref_in    50

vband0   b0_src  0  {band0*vdd}
vband1   b1_src  0  {band1*vdd}
vband2   b2_src  0  {band2*vdd}
vband3   b3_src  0  {band3*vdd}
rband0   b0_src  band0  1k
rband1   b1_src  band1  1k
rband2   b2_src  band2  1k
rband3   b3_src  band3  1k

vtrim    trim_hi 0  {vdd}
rtrim5   trim_hi trim5  1k
rtrim4   0       trim4  1k
rtrim3   0       trim3  1k
rtrim2   0       trim2  1k
rtrim1   0       trim1  1k
rtrim0   0       trim0  1k

vsspd_en ssp_src 0  {vdd}
rsspd_en ssp_src sspd_en  1k
rfll_en  0       fll_en        1k
rpreset  0       vctrl_preset  1k
rflagclr 0       flag_clr      1k
rchop    0       chop          1k

* VCTRL steps through the test pad after the divider's phase has been read
vforce   force   0  pwl(0 {vmid} {tstep} {vmid} {tstep+0.2n} {vstep1} {tstep+tdwell} {vstep1}
+                       {tstep+tdwell+0.2n} {vstep2} {tstep+2*tdwell} {vstep2}
+                       {tstep+2*tdwell+0.2n} {vstep3} {tstep+3*tdwell} {vstep3}
+                       {tstep+3*tdwell+0.2n} {vstep4} {tstep+5*tdwell} {vstep4})
rforce   force   vctrl  100

xpll ref_in band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ sspd_en fll_en vctrl_preset flag_clr chop
+ clk_out clk_logic cnt_clk helper_flag duty_cmp vctrl vdd 0  pll_analog

cload    clk_out     0  50f
clogic   clk_logic   0  100f
ccount   cnt_clk     0  20f
cflag    helper_flag 0  5f
cduty    duty_cmp    0  5f

* ----------------------------------------------------------------------------
* Helper pump, one copy per VCTRL level, each with its own bias
* ----------------------------------------------------------------------------

* UPD and DND pulses of two widths, from 100 ohm with 40 ps edges
vup      up_src  0  pwl(0 0 5n 0 5.04n {vdd} 5.64n {vdd} 5.68n 0
+                       9n 0 9.04n {vdd} 10.64n {vdd} 10.68n 0)
vdn      dn_src  0  pwl(0 0 13n 0 13.04n {vdd} 13.64n {vdd} 13.68n 0
+                       17n 0 17.04n {vdd} 18.64n {vdd} 18.68n 0)
vhfll    hfll    0  {vdd}
rup      up_src  hup  100
rdn      dn_src  hdn  100

xhb_lo   hgm_lo hcp_lo hcmp_lo hmid_lo vdd 0  bias
xhcp_lo  hup hdn hfll hcp_lo hv_lo vdd 0  helper_cp
vhv_lo   hv_lo   0  {vwin_lo}

xhb_mid  hgm_mid hcp_mid hcmp_mid hmid_mid vdd 0  bias
xhcp_mid hup hdn hfll hcp_mid hv_mid vdd 0  helper_cp
vhv_mid  hv_mid  0  {vmid}

xhb_hi   hgm_hi hcp_hi hcmp_hi hmid_hi vdd 0  bias
xhcp_hi  hup hdn hfll hcp_hi hv_hi vdd 0  helper_cp
vhv_hi   hv_hi   0  {vwin_hi}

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

