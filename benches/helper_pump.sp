helper_pump: helper pump currents over the VCTRL window, and its idle power
* ============================================================================
* helper_pump.sp  helper pump currents over the VCTRL window, and its idle power
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

* pfd_dz and the idle pump have supplies of their own, so that their power is
* read apart from the bias and the edge buffers.
vdd   vdd   0     {vdd}
vddp  vddp  0     {vdd}
vddh  vddh  0     {vdd}
vhi   hi    0     {vdd}
vlo   lo    0     0
ven   fll   0     {vdd}
voff  fll_off 0   0
vsw   vsw   0     0.9

* ----------------------------------------------------------------------------
* Bias, one block per pump
* ----------------------------------------------------------------------------

xbup  gm_up   ib_up   cmp_up   mid_up   vdd 0  bias
xbdn  gm_dn   ib_dn   cmp_dn   mid_dn   vdd 0  bias
xbidl gm_idle ib_idle cmp_idle mid_idle vdd 0  bias
xboff gm_off  ib_off  cmp_off  mid_off  vdd 0  bias
xbpfd gm_pfd  ib_pfd  cmp_pfd  mid_pfd  vdd 0  bias
cw_up   ib_up   0  10f
cw_dn   ib_dn   0  10f
cw_idle ib_idle 0  10f
cw_off  ib_off  0  10f
cw_pfd  ib_pfd  0  10f

* ----------------------------------------------------------------------------
* One pump in each static state, VCTRL forced through its own ammeter
* ----------------------------------------------------------------------------

vmup  ct_up   vsw  0
vmdn  ct_dn   vsw  0
vmidl ct_idle vsw  0
vmoff ct_off  vsw  0

xup   hi  lo  fll     ib_up   ct_up   vdd 0 helper_cp
xdn   lo  hi  fll     ib_dn   ct_dn   vdd 0 helper_cp
xidl  lo  lo  fll     ib_idle ct_idle vdd 0 helper_cp
xoff  hi  hi  fll_off ib_off  ct_off  vdd 0 helper_cp

* ----------------------------------------------------------------------------
* PFD and pump at the helper's lock point, FLL_EN high
* ----------------------------------------------------------------------------

* REFP and DIV come from one 200 MHz source, DIV through the PFD's replica
* delay, so the PFD sees no error and the pump stays idle.
.include helper_edges.sp
vref  ref_src 0  pulse(0 {vdd} 2n 40p 40p 2.46n 5n)
rclr  0       flag_clr  1k
xedge ref_src ref_src refp div vdd 0  helper_edges
xpfd  refp div flag_clr upd dnd flag vddp 0  pfd_dz
xcp   upd dnd fll ib_pfd ct_pfd vddh 0  helper_cp
vmpfd ct_pfd  vsw  0
cw_upd  upd   0  2f
cw_dnd  dnd   0  2f
cw_flag flag  0  25f

.control
set num_threads=1
dc vsw 0.4 1.4 0.05

* Currents into VCTRL, up positive
let up   = i(vmup)
let down = -i(vmdn)
let idle = abs(i(vmidl))
let off  = abs(i(vmoff))

* Sweep points 0, 10 and 20 are VCTRL 0.4, 0.9 and 1.4 V
let up_04_ma        = up[0] * 1e3
let up_09_ma        = up[10] * 1e3
let up_14_ma        = up[20] * 1e3
let down_04_ma      = down[0] * 1e3
let down_09_ma      = down[10] * 1e3
let down_14_ma      = down[20] * 1e3
let current_min_ma  = min(vecmin(up), vecmin(down)) * 1e3
let current_max_ma  = max(vecmax(up), vecmax(down)) * 1e3
let idle_leak_pa    = vecmax(idle) * 1e12
let off_leak_pa     = vecmax(off) * 1e12
print up_04_ma up_09_ma up_14_ma down_04_ma down_09_ma down_14_ma
print current_min_ma current_max_ma idle_leak_pa off_leak_pa

* Idle power over four reference periods after two to settle, VCTRL at
* 0.9 V. The peaks of UPD and DND show that no pulse left the PFD.
tran 10p 32n 0 50p
meas tran pfd_supply_a  avg i(vddp) from=12n to=32n
meas tran pump_supply_a avg i(vddh) from=12n to=32n
meas tran upd_peak_v max v(upd) from=12n to=32n
meas tran dnd_peak_v max v(dnd) from=12n to=32n
let supply        = v(vdd)[0]
let pfd_power_mw  = -pfd_supply_a * supply * 1e3
let pump_power_mw = -pump_supply_a * supply * 1e3
let idle_power_mw = pfd_power_mw + pump_power_mw
print pfd_power_mw pump_power_mw idle_power_mw upd_peak_v dnd_peak_v
.endc

.end
