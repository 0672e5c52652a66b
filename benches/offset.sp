* ============================================================================
* offset.sp  static phase error of pulser, sampler and gm pump
* ============================================================================

* The tank figures of each VCTRL point (amp_p_low, cm_n_mid and so on) come
* from the bench's VCO run, which measures them on the VCO core first.

.param hold   = 11.4n
.param shift  = 0
.param vctl   = 0.9
.param fvco   = 3.2g
.param tzc    = {hold + shift*1p}
.param gain_p = 1
.param gain_n = 1
.param amp_p  = {vctl < 0.65 ? amp_p_low : vctl > 1.15 ? amp_p_high : amp_p_mid}
.param amp_n  = {vctl < 0.65 ? amp_n_low : vctl > 1.15 ? amp_n_high : amp_n_mid}
.param cm_p   = {vctl < 0.65 ? cm_p_low  : vctl > 1.15 ? cm_p_high  : cm_p_mid}
.param cm_n   = {vctl < 0.65 ? cm_n_low  : vctl > 1.15 ? cm_n_high  : cm_n_mid}
.csparam amp_p_mid = {amp_p_mid}
.csparam amp_n_mid = {amp_n_mid}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vsspd   sspd_en  0        {vdd}
vctrl   vctrl    0        {vctl}

* The bias block feeds the pump through an ammeter. Its other outputs go
* into the receiving diodes of helper_cp and duty_det, as in lock.
xbias   ib_gm    ib_cp    ib_cmp   vmid     vdd      0        bias
vmgm    ib_gm    gm_bias  0
xrxcp   ib_cp    ib_cp    0        0        sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xrxcmp  ib_cmp   ib_cmp   0        0        sky130_fd_pr__nfet_01v8 w=4 l=1        ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_gm   ib_gm    0        10f
cw_cp   ib_cp    0        10f
cw_cmp  ib_cmp   0        10f
cw_vmid vmid     0        15f

* ----------------------------------------------------------------------------
* Reference, 200 MHz square through 50 ohm into ref_buf
* ----------------------------------------------------------------------------

* The reference starts from its mean level, so ref_buf's AC coupling starts
* near its steady state (27 mV from it at tt, about a ps of hold delay). It
* then falls at once and stays low until its first rising edge, because
* ref_buf's operating point leaves REFB high or low by mismatch, and only a
* defined low phase gives the same strobe count in every sample.
vref    ref_src  ref_idle pulse(0 {vdd} 0.6n 100p 100p 2.4n 5n)
vidle   ref_idle 0        pwl(0 {vdd/2} 50p 0)
rref    ref_src  ref_in   50

* ----------------------------------------------------------------------------
* Tank source
* ----------------------------------------------------------------------------

* Each tank node is a Thevenin model of its half of the tank behind 1 nH,
* 2.47 pF and 200 ohm in parallel, resonant at fvco with Q = 10. Its mean and
* amplitude are those measured on the VCO core at the VCTRL point, and gain_p
* and gain_n make up for the sampler's load. This form starts in the unloaded
* steady state, so only the sampler's own load has to settle. The phase is
* set so that the differential voltage would rise through zero at tzc without
* that load.
vtank_p tank_p   0        sin({cm_p}  {amp_p*gain_p} {fvco} 0 0 {-360*fvco*tzc})
vtank_n tank_n   0        sin({cm_n} {-amp_n*gain_n} {fvco} 0 0 {-360*fvco*tzc})
ltank_p tank_p   vco_p    1n
ltank_n tank_n   vco_n    1n
ctank_p tank_p   vco_p    2.47p
ctank_n tank_n   vco_n    2.47p
rtank_p tank_p   vco_p    200
rtank_n tank_n   vco_n    200

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

xbuf    ref_in refb vdd 0 ref_buf
xdiv    refb clk_logic vdd 0 ref_div2
xpulser refb strb strbb strbd pump refp vdd 0 pulser
xsspd   vco_p vco_n strb strbb strbd vs_p vs_n vdd 0 sspd
xgm     vs_p vs_n pump sspd_en gm_bias vctrl vdd 0 gm_pump
crefp   refp     0        10f
clogic  clk_logic 0       100f
cstrbd  strbd    0        4f

.option method=trap
.tran 2p 13.1n 0 6p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Hold instant and tank lag
* ----------------------------------------------------------------------------

* The third reference cycle is the one measured, because the pump's mirrors
* carry the first cycle's saturation into the second. Its pump pulse is over
* within 2 ns of the cycle's start, so the charge is taken over the first
* half of the cycle and the runs stop there. The second half carried under
* 0.25 fC in hand runs at tt, slow and fast, against about 1.7 fC for each
* ps of VCO shift.
*
* One short run through the second cycle gives the hold instant, one cycle
* before the third, and the delay of the loaded tank's zero crossing behind
* the unloaded one (about 20 ps), so that the search starts with the loaded
* crossing on the hold instant. The strobes repeat within 0.2 ps from the
* first cycle on, and the delay varies by under 1 ps with the crossing's
* place in the cycle (hand runs at tt and slow).
tran 2p 6.9n 0 6p
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
meas tran t_hold when v(strb)=$vhalf fall=1 td=5.6n
let t_hold = t_hold + 5n

* unloaded crossing at the default hold, one cycle earlier
let t_unloaded = 6.4n
let t_near = t_unloaded - 156p
let vdiff = v(vco_p) - v(vco_n)
meas tran t_cross when vdiff=0 rise=1 from=$&t_near
let start = (t_unloaded - t_cross)*1e12
set start = "$&start"
alterparam hold = $&t_hold

* The sampler's load takes about 12 % off each tank node's amplitude, so
* each source is scaled once by the VCO core's swing over the loaded swing
* before the second strobe.
meas tran swing_p pp v(vco_p) from=4n to=5.9n
meas tran swing_n pp v(vco_n) from=4n to=5.9n
let gain_p = 2*amp_p_mid/swing_p
let gain_n = 2*amp_n_mid/swing_n
alterparam gain_p = $&gain_p
alterparam gain_n = $&gain_n
let ib_gm_ua = i(vmgm)[0]*1e6
echo "ib_gm_ua = $&ib_gm_ua"
echo "tank_gain_p = $&gain_p"
echo "tank_gain_n = $&gain_n"

* ----------------------------------------------------------------------------
* Zero-charge search at each VCTRL point
* ----------------------------------------------------------------------------

* The net charge over the third cycle is linear in the VCO shift only within
* a few ps of zero, and saturates at about 15 fC beyond. Each step is a
* secant step, limited to 6 ps, and once both signs of charge have been seen
* a step that leaves their bracket is replaced by its midpoint. A point is
* taken once the next step is under 1 ps, and that step is applied to the
* measured error instead of being simulated. The first point needs one
* measured slope, and each end of the window starts from the mid-rail shift
* and slope. Values live in shell variables, since each run opens a new plot.
*
* The first slope grows with the tank's swing. It is taken as 2 fC/ps for
* each volt of differential amplitude, between the 1.9 measured on the ideal
* 1 V tank and the 2.4 on the VCO core's 1.32 V at tt.
let slope = 2e-15*(amp_p_mid + amp_n_mid)
set converged = 1
set measured  = 0
set slope     = "$&slope"
foreach point 0.9 0.4 1.4
  alterparam vctl = $point
  set s_b = $start
  alterparam shift = $s_b
  reset
  run
  meas tran q integ i(vctrl) from=10.6n to=13.1n
  set q_b = "$&q"
  set have_neg  = 0
  set have_pos  = 0
  set s_neg     = 0
  set s_pos     = 0
  set runs      = 1
  set searching = 1
  let searching = 1

  while searching > 0

    * bracket
    if $q_b < 0
      set have_neg = 1
      set s_neg = $s_b
    else
      set have_pos = 1
      set s_pos = $s_b
    end

    * step
    let step = -($q_b)/$slope
    if step > 6
      let step = 6
    end
    if step < -6
      let step = -6
    end
    if $have_neg = 1
      if $have_pos = 1
        let s_new = ($s_b) + step
        let s_low = min($s_neg, $s_pos)
        let s_high = max($s_neg, $s_pos)
        if s_new <= s_low
          let step = (s_low + s_high)/2 - ($s_b)
        end
        if s_new >= s_high
          let step = (s_low + s_high)/2 - ($s_b)
        end
      end
    end

    * next run
    set searching = 0
    if abs(step) >= 1
      set searching = 1
    end
    if $measured = 0
      set searching = 1
    end
    if $runs >= 8
      set searching = 0
    end
    if $searching = 1
      let s_next = ($s_b) + step
      set s_a = $s_b
      set q_a = $q_b
      set s_b = "$&s_next"
      alterparam shift = $s_b
      reset
      run
      meas tran q integ i(vctrl) from=10.6n to=13.1n
      set q_b = "$&q"
      let k = (($q_b) - ($q_a))/(($s_b) - ($s_a))
      if k > 0.2e-15
        set slope = "$&k"
        set measured = 1
      end
      let runs = $runs + 1
      set runs = "$&runs"
    end
    let searching = $searching
  end

  let vdiff = v(vco_p) - v(vco_n)
  let vheld = v(vs_p) - v(vs_n)
  meas tran t_strb when v(strb)=$vhalf fall=1 td=10.6n
  let t_near  = t_strb - 150p
  let t_from  = t_strb - 200p
  let t_after = t_strb + 40p
  meas tran t_zero when vdiff=0 rise=1 from=$&t_near
  meas tran v_held find vheld at=$&t_after
  meas tran t_sample when vdiff=$&v_held rise=1 from=$&t_from
  let phase_error_ps = (t_zero - t_strb)*1e12 + step
  let sample_ps      = (t_sample - t_strb)*1e12
  let pump_offset_ps = phase_error_ps - sample_ps

  if abs(step) >= 1
    set converged = 0
    echo "no zero-charge point at vctrl = $point, last step $&step ps"
  else
    echo "phase_error_ps = $&phase_error_ps"
    echo "pump_offset_ps = $&pump_offset_ps"
    if $point = 0.4
      echo "phase_error_low_ps = $&phase_error_ps"
    end
    if $point = 1.4
      echo "phase_error_high_ps = $&phase_error_ps"
    end
    if $point = 0.9
      echo "phase_error_mid_ps = $&phase_error_ps"
    end
  end

  if $point = 0.9
    meas tran t_ref when v(ref_in)=$vhalf rise=1 td=10.4n
    meas tran t_vco_fall when vdiff=0 fall=1 from=$&t_from
    meas tran t_vs_fall when vheld=0 fall=1 from=$&t_from
    let track_lag_ps  = (t_vs_fall - t_vco_fall)*1e12
    let turnoff_ps    = sample_ps + track_lag_ps
    let hold_delay_ps = (t_strb - t_ref)*1e12
    let s_mid         = ($s_b) + step
    echo "turnoff_ps = $&turnoff_ps"
    echo "track_lag_ps = $&track_lag_ps"
    echo "hold_delay_ps = $&hold_delay_ps"
    set start = "$&s_mid"
  end
end

if $converged = 0
  echo "offset search failed"
  quit 1
end
.endc
