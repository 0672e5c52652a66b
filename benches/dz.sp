dz: helper dead zone and lock offset from a sliding VCO phase
* ============================================================================
* dz.sp  helper dead zone and lock offset
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.param f_ref   = 200e6
.param slide   = 20e-12
.param f_vco   = {16 / (1 / f_ref + slide)}
.param l_tank  = 1e-9
.param c_tank  = {1 / (4 * 9.8696 * f_vco * f_vco * l_tank) - 60e-15}
.param i_tank  = 2.5e-3
.param td_ref  = 8e-9
.csparam slide = {slide}

vdd   vdd   0     {vdd}
vmid  vmid  0     {vdd / 2}
iref  vdd   ibcp  20u
ven   fll   0     {vdd}
vclr  clr   0     pulse(0 {vdd} 0 50p 50p 10n 1)

* ----------------------------------------------------------------------------
* VCO-like source
* ----------------------------------------------------------------------------

* Each tank node is a Q 10 parallel tank at f_vco driven by a sine current, 0.5 V peak a side. The
* source runs 16 f_ref slightly slow, so the VCO phase slides by one slide step each reference cycle.
ip    vmid  vcop  sin(0 {i_tank} {f_vco} 0 0 0)
in    vmid  vcon  sin(0 {i_tank} {f_vco} 0 0 180)
rtp   vcop  vmid  200
ltp   vcop  vmid  {l_tank}
ctp   vcop  vmid  {c_tank}
rtn   vcon  vmid  200
ltn   vcon  vmid  {l_tank}
ctn   vcon  vmid  {c_tank}
clp   vcop  0     60f
cln   vcon  0     30f

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

* The reference starts after the VCO and the divider have settled, so both passes reach the
* same divider state before their first reference edge.
vref  refs  0     pulse(0 {vdd} {td_ref} 40p 40p 2.46n 5n)
rref  refs  refb  50

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xpul  refb  strb  strbb strbd pump refp vdd 0 pulser
xbuf  vcon  vcod  vdd   0     div_buf
xdiv  vcod  div   vdd   0     div16
xpfd  refp  div   clr   upd   dnd  flag vdd 0 pfd_dz
xcp   upd   dnd   fll   ibcp  vctrl vdd 0 helper_cp
xcnt  div   cnt   vdd   0     cnt_div4
ccnt  cnt   0     20f

* Loop filter as the pump's load, centred on VDD/2
rlf   vctrl lf1   4k
clf1  lf1   vmid  40p
clf2  vctrl vmid  2.5p

.control
set num_threads=1
option method=trap

* ----------------------------------------------------------------------------
* First pass, find the divider's phase
* ----------------------------------------------------------------------------

tran 2p 20n 0 6.25p
let vhalf = v(vdd)[0] / 2
meas tran t_refp when v(refp)=$&vhalf      rise=1 td=13n
meas tran t_refd when v(xpfd.refd)=$&vhalf rise=1 td=13n
meas tran t_div  when v(div)=$&vhalf       rise=1 td=13n
let error = t_div - t_refp
let error = error - 5n * floor((error + 2.5n) / 5n)
let replica = t_refd - t_refp

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* The window lies a little after the PFD's own REFP replica delay. The reference is delayed so
* that the first cycle analysed (the third) has DIV 250 ps ahead of that delay at the PFD's pins,
* allowing for the slide since the first pass, and the sweep runs 28 cycles from there.
let start = replica - 250p
let shift = error - start + 1.5 * slide
let shift = shift - 5n * floor(shift / 5n)
let td_new = 8n + shift
let t_stop = td_new + 31 * 5n
echo "first pass error $&error s, replica $&replica s, reference delay $&td_new s"
alterparam td_ref = $&td_new
reset
tran 2p $&t_stop 0 6.25p
let vdiff = v(vcop) - v(vcon)
wrdata dz_wave.txt v(vdd) v(strb) vdiff v(refp) v(div) v(upd) v(dnd) v(flag) v(cnt)
.endc

.end
