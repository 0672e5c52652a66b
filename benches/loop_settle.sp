* ============================================================================
* loop_settle.sp  settling run with behavioural oscillator and divider
* ============================================================================

* ----------------------------------------------------------------------------
* Loop with a behavioural oscillator and divider
* ----------------------------------------------------------------------------

* The nets keep their names in pll_analog, so the loop bench reads both decks
* through the same vectors. The VCO core with its coil, the dividers, out_buf
* and duty_det are left out; every other block is the transistor circuit.
.subckt pll_settling REF_IN SSPD_EN FLL_EN VCTRL_PRESET FLAG_CLR CLK_LOGIC HELPER_FLAG VCTRL VDD VSS

xref_buf     REF_IN REFB VDD VSS                                ref_buf
xref_div2    REFB CLK_LOGIC VDD VSS                             ref_div2
xpulser      REFB STRB STRBB STRBD PUMP REFP VDD VSS            pulser
xsspd        VCO_P VCO_N STRB STRBB STRBD VS_P VS_N VDD VSS     sspd
xgm_pump     VS_P VS_N PUMP SSPD_EN IB_GM VCTRL VDD VSS         gm_pump
xpfd_dz      REFP DIV FLAG_CLR UPD DND HELPER_FLAG VDD VSS      pfd_dz
xhelper_cp   UPD DND FLL_EN IB_CP VCTRL VDD VSS                 helper_cp
xloop_filter VCTRL VCTRL_PRESET VMID VDD VSS                    loop_filter
xbias        IB_GM IB_CP IB_CMP VMID VDD VSS                    bias
xvco         VCTRL VCO_P VCO_N DIV VDD VSS                      vco_behavioural

* duty_det's bias receiver, which holds IB_CMP where it sits in pll_analog
xnib         IB_CMP IB_CMP VSS VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of duty_det's xnib

* Estimated wire loads, as in pll_analog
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
cw_div     DIV          VSS  5f
cw_upd     UPD          VSS  2f
cw_dnd     DND          VSS  2f
cw_flag    HELPER_FLAG  VSS  20f
cw_ib_gm   IB_GM        VSS  10f
cw_ib_cp   IB_CP        VSS  10f
cw_ib_cmp  IB_CMP       VSS  10f
cw_vmid    VMID         VSS  15f
cw_clkl    CLK_LOGIC    VSS  30f

.ends pll_settling

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd      vdd     0  {vdd}

* ----------------------------------------------------------------------------
* Reference, 200 MHz square through 50 ohm, as in loop_top
* ----------------------------------------------------------------------------

vref     ref_src ref_idle  pulse(0 {vdd} {tdref} 100p 100p 2.4n 5n)
vidle    ref_idle 0        pwl(0 {vdd/2} {tdref} {vdd/2} {tdref+100p} 0)
rref     ref_src ref_in    50

* ----------------------------------------------------------------------------
* Control inputs, held as the logic holds them after handover
* ----------------------------------------------------------------------------

vsspd_en ssp_src 0  pwl(0 0 {tsspd} 0 {tsspd+100p} {sspd_en*vdd})
vfll_en  fll_src 0  pwl(0 0 {tfll} 0 {tfll+100p} {fll_en*vdd})
rsspd_en ssp_src sspd_en  1k
rfll_en  fll_src fll_en   1k
rpreset  0       vctrl_preset  1k
rflagclr 0       flag_clr      1k

* ----------------------------------------------------------------------------
* Tuning voltage force through the test pad, released at trelease
* ----------------------------------------------------------------------------

vforce   force   0  {vctrl_force}
rforce   force   vctrl  {rforce}
vrelease release 0  pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
sforce   force   vctrl  release 0  force_switch
.model force_switch sw(vt={vdd/2} vh=0.1 ron={switch_on} roff=1e12)

* ----------------------------------------------------------------------------
* Loop and its loads
* ----------------------------------------------------------------------------

xpll ref_in sspd_en fll_en vctrl_preset flag_clr clk_logic helper_flag vctrl vdd 0  pll_settling

clogic   clk_logic   0  100f
cflag    helper_flag 0  5f
