pump_bias: bias currents into the pumps and the duty comparator
* ============================================================================
* pump_bias.sp  bias currents into the pumps and the duty comparator
* ============================================================================

.param vcm   = {vdd/2}
.param vfull = 1.0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The bias has a supply of its own so that its power is read apart from the
* loads that it feeds. Both supplies hold VDD in the sweeps and ramp from zero
* in the start-up runs.
vdd     vdd      0        dc {vdd} pwl(0 0 1u {vdd})
vddb    vddb     0        dc {vdd} pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Bias, each output through an ammeter into its load
* ----------------------------------------------------------------------------

xbias   ib_gm    ib_cp    ib_cmp   vmid     vddb     0        bias
vmgm    ib_gm    gm_bias  0
vmcp    ib_cp    cp_bias  0
vmcmp   ib_cmp   cmp_bias 0
cw_gm   gm_bias  0        10f
cw_cp   cp_bias  0        10f
cw_cmp  cmp_bias 0        10f
cw_mid  vmid     0        15f

* ----------------------------------------------------------------------------
* gm pump, enabled, at full-scale input
* ----------------------------------------------------------------------------

* The differential input is -vfull for the up limit and +vfull for the down
* limit, as the model bench's largest held level.
vsp     sp_src   0        {vcm - vfull/2}
vsn     sn_src   0        {vcm + vfull/2}
rsp     sp_src   vs_p     1k
rsn     sn_src   vs_n     1k
rpump   vdd      pump     1k
rsspd   vdd      sspd_en  1k

vgmct   gm_hold  0        0.9
vmgmct  gm_ctrl  gm_hold  0
xgm     vs_p     vs_n     pump     sspd_en  gm_bias  gm_ctrl  vdd 0  gm_pump

* ----------------------------------------------------------------------------
* Helper pump, enabled, up or down held high
* ----------------------------------------------------------------------------

vupd    upd_src  0        {vdd}
vdnd    dnd_src  0        0
rupd    upd_src  upd      1k
rdnd    dnd_src  dnd      1k
rfll    vdd      fll_en   1k

vcpct   cp_hold  0        0.9
vmcpct  cp_ctrl  cp_hold  0
xcp     upd      dnd      fll_en   cp_bias  cp_ctrl  vdd 0  helper_cp

* ----------------------------------------------------------------------------
* Duty detector, comparator idle at its balance point
* ----------------------------------------------------------------------------

* CLK_OUT is held at VDD/2 from a 1 kOhm divider and the latch clock low, so
* the preamplifier carries its tail current with both inputs near VMID.
rclkh   vdd      clk_out  2k
rclkl   clk_out  0        2k
rchop   0        chop     1k
rlogic  0        clk_logic 1k
xdd     clk_out  chop     clk_logic cmp_bias vmid duty_cmp vdd 0  duty_det
cduty   duty_cmp 0        5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Up sweep: UPD high, gm input negative
* ----------------------------------------------------------------------------

* Sweep points 0, 1 and 2 are VCTRL 0.4, 0.9 and 1.4 V. Currents are taken
* into VCTRL, so a pump that sources reads positive.
dc vcpct 0.4 1.4 0.5
set up_plot = $curplot
let helper_up   = i(vmcpct)
let gm_up       = i(vmgmct)
let gm_bias_i   = i(vmgm)
let cp_bias_i   = i(vmcp)
let cmp_bias_i  = i(vmcmp)
let bias_supply = -i(vddb)
let vmid_dc     = v(vmid)
let supply      = v(vdd)[0]
let input_high  = v(sn_src)[0]
let input_low   = v(sp_src)[0]

* ----------------------------------------------------------------------------
* Down sweep: DND high, gm input positive
* ----------------------------------------------------------------------------

alter vupd dc = 0
alter vdnd dc = $&supply
alter vsp dc = $&input_high
alter vsn dc = $&input_low
dc vcpct 0.4 1.4 0.5
set down_plot = $curplot
let helper_down = -i(vmcpct)
let gm_down     = -i(vmgmct)

* ----------------------------------------------------------------------------
* Start-up on a 1 us and a 100 us supply ramp
* ----------------------------------------------------------------------------

* Each run holds VDD for 3 us after the ramp and reads the last 1 us, on a
* uniform grid of 101 points. Both runs start from zero on every node.
tran 10n 4u 0 20n uic
linearize i(vmgm) i(vmcp) i(vmcmp)
let out_gm  = i(vmgm)[300,400]
let out_cp  = i(vmcp)[300,400]
let out_cmp = i(vmcmp)[300,400]
let fast_least  = min(min(mean(out_gm), mean(out_cp)), mean(out_cmp))
let fast_ripple = max(max(vecmax(out_gm) - vecmin(out_gm), vecmax(out_cp) - vecmin(out_cp)), vecmax(out_cmp) - vecmin(out_cmp))
set fast_plot = $curplot

setplot $up_plot
let ramp = 100u
alter @vdd[pwl]  = [ 0 0 $&ramp $&supply ]
alter @vddb[pwl] = [ 0 0 $&ramp $&supply ]
tran 10n 103u 0 500n uic
linearize i(vmgm) i(vmcp) i(vmcmp)
let out_gm  = i(vmgm)[10200,10300]
let out_cp  = i(vmcp)[10200,10300]
let out_cmp = i(vmcmp)[10200,10300]
let slow_least  = min(min(mean(out_gm), mean(out_cp)), mean(out_cmp))
let slow_ripple = max(max(vecmax(out_gm) - vecmin(out_gm), vecmax(out_cp) - vecmin(out_cp)), vecmax(out_cmp) - vecmin(out_cmp))
set slow_plot = $curplot

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The bias outputs, VMID and the power are read with the helper at VCTRL
* 0.9 V in the up sweep.
setplot $up_plot
let ib_gm_ua              = gm_bias_i[1] * 1e6
let ib_cp_ua              = cp_bias_i[1] * 1e6
let ib_cmp_ua             = cmp_bias_i[1] * 1e6
let vmid_v                = vmid_dc[1]
let bias_power_mw         = bias_supply[1] * supply * 1e3
let helper_up_400mv_ma    = helper_up[0] * 1e3
let helper_up_900mv_ma    = helper_up[1] * 1e3
let helper_up_1400mv_ma   = helper_up[2] * 1e3
let helper_down_400mv_ma  = {$down_plot}.helper_down[0] * 1e3
let helper_down_900mv_ma  = {$down_plot}.helper_down[1] * 1e3
let helper_down_1400mv_ma = {$down_plot}.helper_down[2] * 1e3
let helper_min_ma         = min(vecmin(helper_up), vecmin({$down_plot}.helper_down)) * 1e3
let helper_max_ma         = max(vecmax(helper_up), vecmax({$down_plot}.helper_down)) * 1e3
let gm_limit_up_ua        = gm_up[1] * 1e6
let gm_limit_down_ua      = {$down_plot}.gm_down[1] * 1e6

* Start-up: the least output at the end of each ramp, and the largest ripple
* on any output over the same window.
let start_1us_ua    = {$fast_plot}.fast_least * 1e6
let start_100us_ua  = {$slow_plot}.slow_least * 1e6
let start_ripple_na = max({$fast_plot}.fast_ripple, {$slow_plot}.slow_ripple) * 1e9

print ib_gm_ua ib_cp_ua ib_cmp_ua vmid_v bias_power_mw
print helper_up_400mv_ma helper_up_900mv_ma helper_up_1400mv_ma
print helper_down_400mv_ma helper_down_900mv_ma helper_down_1400mv_ma
print helper_min_ma helper_max_ma gm_limit_up_ua gm_limit_down_ua
print start_1us_ua start_100us_ua start_ripple_na
.endc

.end
