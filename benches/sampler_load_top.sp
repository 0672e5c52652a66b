* ============================================================================
* sampler_load_top.sp  open-loop sampler and tank bench circuit
* ============================================================================

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------

* The reference path, the sampler with its pump inputs, the VCO and every
* load on the tank, connected and named as in pll_analog so that the loop
* bench's probes reach the same nodes. The helper and the filter are left
* out, and VCTRL is forced.
.subckt pll_open_loop REF_IN BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ SSPD_EN CHOP CLK_OUT CLK_LOGIC DUTY_CMP VCTRL VDD VSS

xref_buf   REF_IN REFB VDD VSS                                ref_buf
xref_div2  REFB CLK_LOGIC VDD VSS                             ref_div2
xpulser    REFB STRB STRBB STRBD PUMP REFP VDD VSS            pulser
xsspd      VCO_P VCO_N STRB STRBB STRBD VS_P VS_N VDD VSS     sspd
xgm_pump   VS_P VS_N PUMP SSPD_EN IB_GM VCTRL VDD VSS         gm_pump
xvco_core  VCTRL BAND0 BAND1 BAND2 BAND3 VCO_P VCO_N VDD VSS  vco_core
xcoil      VCO_P VCO_N VSS                                    coil
xdiv_buf   VCO_N VCOD VDD VSS                                 div_buf
xdiv16     VCOD DIV VDD VSS                                   div16
xbias      IB_GM IB_CP IB_CMP VMID VDD VSS                    bias
xout_buf   VCO_P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_OUT VDD VSS  out_buf
xduty_det  CLK_OUT CHOP CLK_LOGIC IB_CMP VMID DUTY_CMP VDD VSS  duty_det

* DIV has no path back to the tank, so pfd_dz and cnt_div4 stand as their
* input gates: two inv_2 and two dfxtp_1 clock pins from the kit's Liberty.
cdiv_in    DIV          VSS  12.5f

* Wire loads as in pll_analog
cw_vco_p   VCO_P        VSS  6f
cw_vco_n   VCO_N        VSS  6f
cw_refb    REFB         VSS  8f
cw_strb    STRB         VSS  4f
cw_strbb   STRBB        VSS  4f
cw_strbd   STRBD        VSS  4f
cw_pump    PUMP         VSS  3f
cw_refp    REFP         VSS  6f
cw_vs_p    VS_P         VSS  1f
cw_vs_n    VS_N         VSS  1f
cw_vctrl   VCTRL        VSS  15f
cw_vcod    VCOD         VSS  3f
cw_div     DIV          VSS  5f
cw_ib_gm   IB_GM        VSS  10f
cw_ib_cp   IB_CP        VSS  10f
cw_ib_cmp  IB_CMP       VSS  10f
cw_vmid    VMID         VSS  15f
cw_clkl    CLK_LOGIC    VSS  30f
cw_clkout  CLK_OUT      VSS  5f
cw_duty    DUTY_CMP     VSS  20f

.ends pll_open_loop

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Reference, 200 MHz square through 50 ohm
* ----------------------------------------------------------------------------

* The reference idles at its mean level until it starts, as in the loop
* bench, because ref_buf's input is AC coupled.
vref     ref_src ref_idle  pulse(0 {vdd} {tdref} 100p 100p 2.4n 5n)
vidle    ref_idle 0        pwl(0 {vdd/2} {tdref} {vdd/2} {tdref+100p} 0)
rref     ref_src ref_in    50

* ----------------------------------------------------------------------------
* Control inputs
* ----------------------------------------------------------------------------

* SSPD_EN stays low, so the pump steers its output into its dump and no
* charge reaches VCTRL. The transconductor runs either way, so the hold
* nodes see the same pump inputs as in lock.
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

rsspd_en 0       sspd_en  1k
rchop    0       chop     1k

* ----------------------------------------------------------------------------
* Tuning voltage, forced through the test pad
* ----------------------------------------------------------------------------

* The same source and switch names as the loop bench, whose band probe and
* free runs drive this deck. The bench keeps the 100 ohm force on and the
* switch open throughout.
vforce   force   0  {vctrl_force}
rforce   force   vctrl  {rforce}
vrelease release 0  pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
sforce   force   vctrl  release 0  force_switch
.model force_switch sw(vt={vdd/2} vh=0.1 ron={switch_on} roff=1e12)

* ----------------------------------------------------------------------------
* Circuit and its loads
* ----------------------------------------------------------------------------

xpll ref_in band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ sspd_en chop clk_out clk_logic duty_cmp vctrl vdd 0  pll_open_loop

cload    clk_out     0  50f
clogic   clk_logic   0  100f
cduty    duty_cmp    0  5f
