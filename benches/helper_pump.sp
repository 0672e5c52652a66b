helper_pump: helper pump currents over the VCTRL window
* ============================================================================
* helper_pump.sp  helper pump currents over the VCTRL window
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd   vdd   0     {vdd}
vhi   hi    0     {vdd}
vlo   lo    0     0
ven   fll   0     {vdd}
voff  fll_off 0   0
vsw   vsw   0     0.9

* Each copy gets its own 20 uA unit, as the bias block gives it
iup   vdd   ib_up   20u
idn   vdd   ib_dn   20u
iidl  vdd   ib_idle 20u
ioff  vdd   ib_off  20u

* ----------------------------------------------------------------------------
* One pump in each state, VCTRL forced through its own ammeter
* ----------------------------------------------------------------------------

vmup  ct_up   vsw  0
vmdn  ct_dn   vsw  0
vmidl ct_idle vsw  0
vmoff ct_off  vsw  0

xup   hi  lo  fll     ib_up   ct_up   vdd 0 helper_cp
xdn   lo  hi  fll     ib_dn   ct_dn   vdd 0 helper_cp
xidl  lo  lo  fll     ib_idle ct_idle vdd 0 helper_cp
xoff  hi  hi  fll_off ib_off  ct_off  vdd 0 helper_cp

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
.endc

.end
