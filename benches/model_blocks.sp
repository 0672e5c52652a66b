* ============================================================================
* model_blocks.sp  whole analog deck of the sweep and the pull runs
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

* SSPD_EN is low in the pull runs, which keep the sampler and its strobes
* running with the gm pump off.
vsspd_en ssp_src 0  {sspd_en*vdd}
rsspd_en ssp_src sspd_en  1k
rfll_en  0       fll_en        1k
rpreset  0       vctrl_preset  1k
rflagclr 0       flag_clr      1k
rchop    0       chop          1k

* VCTRL is held at VMID through the test pad
vforce   force   0  {vmid}
rforce   force   vctrl  100

xpll ref_in band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ sspd_en fll_en vctrl_preset flag_clr chop
+ clk_out clk_logic cnt_clk helper_flag duty_cmp vctrl vdd 0  pll_analog

cload    clk_out     0  50f
clogic   clk_logic   0  100f
ccount   cnt_clk     0  20f
cflag    helper_flag 0  5f
cduty    duty_cmp    0  5f
