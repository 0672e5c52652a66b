* ============================================================================
* loop_top.sp  closed-loop bench circuit around pll_analog
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Reference, 200 MHz square through 50 ohm
* ----------------------------------------------------------------------------

* The reference idles at its mean level until it starts. ref_buf's input is
* AC coupled with an 80 ns time constant, and a reference starting from 0 V
* moved its edges by tens of ps over the first few hundred ns.
vref     ref_src ref_idle  pulse(0 {vdd} {tdref} 100p 100p 2.4n 5n)
vidle    ref_idle ref_step pwl(0 {vdd/2} {tdref} {vdd/2} {tdref+100p} 0)
rref     ref_src ref_in    50

* A phase step: from the rising edge that starts at tstep on, every edge
* comes tstep_by later. The two trapezoids are the differences between the
* square delayed by tstep_by and the square itself, at its rising and its
* falling edges, so the edges keep their 100 ps ramps. tstep_by must lie
* between 0 and 100 ps; the default tstep lies past any run.
vstep_r  ref_step ref_stepf pulse(0 {-vdd*tstep_by/100p} {tstep} {max(tstep_by, 1f)} {max(tstep_by, 1f)}
+                                 {100p - tstep_by} 5n)
vstep_f  ref_stepf 0        pulse(0 {vdd*tstep_by/100p} {tstep + 2.5n} {max(tstep_by, 1f)} {max(tstep_by, 1f)}
+                                 {100p - tstep_by} 5n)

* ----------------------------------------------------------------------------
* Control inputs, held as the logic holds them after handover
* ----------------------------------------------------------------------------

* Both enables start low, so the closed-loop run starts from the operating
* point of the free-running preset run, divider state included. SSPD_EN rises
* before the first strobe. FLL_EN rises after the first reference cycles have
* cleared the PFD's power-up state, as it does in the sequence, where the PFD
* already runs during the band search.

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

vsspd_en ssp_src 0  pwl(0 0 {tsspd} 0 {tsspd+100p} {sspd_en*vdd})
vfll_en  fll_src 0  pwl(0 0 {tfll} 0 {tfll+100p} {fll_en*vdd})
rsspd_en ssp_src sspd_en  1k
rfll_en  fll_src fll_en   1k
rpreset  0       vctrl_preset  1k
rflagclr 0       flag_clr      1k
rchop    0       chop          1k

* ----------------------------------------------------------------------------
* Tuning voltage force through the test pad, released at trelease
* ----------------------------------------------------------------------------

* The operating point is found with VCTRL forced, as in the band probe, where
* it converges at every corner. An .ic on VCTRL instead left the whole deck
* without an operating point at some presets.
* The band probe keeps its plain 100 ohm force and leaves the switch open.
vforce   force   0  {vctrl_force}
rforce   force   vctrl  {rforce}
vrelease release 0  pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
sforce   force   vctrl  release 0  force_switch
.model force_switch sw(vt={vdd/2} vh=0.1 ron={switch_on} roff=1e12)

* ----------------------------------------------------------------------------
* PLL and its loads
* ----------------------------------------------------------------------------

xpll ref_in band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ sspd_en fll_en vctrl_preset flag_clr chop
+ clk_out clk_logic cnt_clk helper_flag duty_cmp vctrl vdd 0  pll_analog

cload    clk_out     0  50f
clogic   clk_logic   0  100f
ccount   cnt_clk     0  20f
cflag    helper_flag 0  5f
cduty    duty_cmp    0  5f
