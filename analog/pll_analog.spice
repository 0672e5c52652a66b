* ============================================================================
* pll_analog.spice  analog top level of todsspll
* ============================================================================

.subckt pll_analog REF_IN BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ SSPD_EN FLL_EN VCTRL_PRESET FLAG_CLR CHOP
+ CLK_OUT CLK_LOGIC CNT_CLK HELPER_FLAG DUTY_CMP VCTRL VDD VSS

* VCTRL is also a port: the test pad through which benches preset or force the
* tuning voltage. It is left open in normal operation.

* ----------------------------------------------------------------------------
* Reference path
* ----------------------------------------------------------------------------

xref_buf   REF_IN REFB VDD VSS                                ref_buf
xref_div2  REFB CLK_LOGIC VDD VSS                             ref_div2
xpulser    REFB STRB STRBB STRBD PUMP REFP VDD VSS            pulser

* ----------------------------------------------------------------------------
* Sub-sampling path
* ----------------------------------------------------------------------------

xsspd      VCO_P VCO_N STRB STRBB STRBD VS_P VS_N VDD VSS     sspd
xgm_pump   VS_P VS_N PUMP SSPD_EN IB_GM VCTRL VDD VSS         gm_pump

* ----------------------------------------------------------------------------
* Oscillator
* ----------------------------------------------------------------------------

xvco_core  VCTRL BAND0 BAND1 BAND2 BAND3 VCO_P VCO_N VDD VSS  vco_core
xcoil      VCO_P VCO_N VSS                                    coil

* ----------------------------------------------------------------------------
* Frequency-locked helper
* ----------------------------------------------------------------------------

xdiv_buf   VCO_N VCOD VDD VSS                                 div_buf
xdiv16     VCOD DIV VDD VSS                                   div16
xcnt_div4  DIV CNT_CLK VDD VSS                                cnt_div4
xpfd_dz    REFP DIV FLAG_CLR UPD DND HELPER_FLAG VDD VSS      pfd_dz
xhelper_cp UPD DND FLL_EN IB_CP VCTRL VDD VSS                 helper_cp

* ----------------------------------------------------------------------------
* Filter, bias, output
* ----------------------------------------------------------------------------

xloop_filter VCTRL VCTRL_PRESET VMID VDD VSS                  loop_filter
xbias      IB_GM IB_CP IB_CMP VMID VDD VSS                    bias
xout_buf   VCO_P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_OUT VDD VSS  out_buf
xduty_det  CLK_OUT CHOP CLK_LOGIC IB_CMP VMID DUTY_CMP VDD VSS  duty_det

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Tank wires are short and drawn symmetric, so both nodes carry the same load.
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
cw_cnt     CNT_CLK      VSS  20f
cw_upd     UPD          VSS  2f
cw_dnd     DND          VSS  2f
cw_flag    HELPER_FLAG  VSS  20f
cw_ib_gm   IB_GM        VSS  10f
cw_ib_cp   IB_CP        VSS  10f
cw_ib_cmp  IB_CMP       VSS  10f
cw_vmid    VMID         VSS  15f
cw_clkl    CLK_LOGIC    VSS  30f
cw_clkout  CLK_OUT      VSS  5f
cw_duty    DUTY_CMP     VSS  20f

.ends pll_analog
