* ============================================================================
* offset.sp  static phase error of pulser, sampler and gm pump
* ============================================================================

.param hold  = 10.8n
.param shift = 0
.param vctl  = 0.9
.param fvco  = 3.2g
.param tzc   = {hold + shift*1p}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vsspd   sspd_en  0        {vdd}
ibgm    vdd      ib_gm    20u
vctrl   vctrl    0        {vctl}
vcm     vcm      0        {vdd/2}

* ----------------------------------------------------------------------------
* Reference, 50 ohm source with 40 ps edges
* ----------------------------------------------------------------------------

vref    ref_src  0        pulse(0 {vdd} 0.2n 40p 40p 2.46n 5n)
rref    ref_src  refb     50

* ----------------------------------------------------------------------------
* Tank source
* ----------------------------------------------------------------------------

* Each tank node is a Thevenin model of its half of the tank: 0.5 V peak
* behind 1 nH, 2.47 pF and 200 ohm in parallel, resonant at fvco with Q = 10.
* This form starts in the unloaded steady state, so only the sampler's own
* load has to settle. The phase is set so that the differential voltage would
* rise through zero at tzc without that load.
vtank_p tank_p   vcm      sin(0  0.5 {fvco} 0 0 {-360*fvco*tzc})
vtank_n tank_n   vcm      sin(0 -0.5 {fvco} 0 0 {-360*fvco*tzc})
ltank_p tank_p   vco_p    1n
ltank_n tank_n   vco_n    1n
ctank_p tank_p   vco_p    2.47p
ctank_n tank_n   vco_n    2.47p
rtank_p tank_p   vco_p    200
rtank_n tank_n   vco_n    200

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

xpulser refb strb strbb strbd pump refp vdd 0 pulser
xsspd   vco_p vco_n strb strbb strbd vs_p vs_n vdd 0 sspd
xgm     vs_p vs_n pump sspd_en ib_gm vctrl vdd 0 gm_pump
crefp   refp     0        10f
cstrbd  strbd    0        4f

.option method=trap
.tran 2p 15.2n 0 6p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Hold instant and tank lag
* ----------------------------------------------------------------------------

* The third reference cycle is the one measured, because the pump's mirrors
* carry the first cycle's saturation into the second. The sampler's load
* delays the tank's zero crossing by about 20 ps, so the first run measures
* that lag and the search starts with the crossing on the hold instant.
tran 2p 11.5n 0 6p
let vdiff = v(vco_p) - v(vco_n)
meas tran t_hold when v(strb)=vdd/2 fall=3
let t_near = t_hold - 156p
meas tran t_cross when vdiff=0 rise=1 from=t_near
let start = (10.8n - t_cross)*1e12
alterparam hold = $&t_hold
set start = "$&start"

* ----------------------------------------------------------------------------
* Zero-charge search at each VCTRL point
* ----------------------------------------------------------------------------

* The net charge over the third cycle is close to linear in the VCO shift
* within a few ps of zero, so a point is taken once the next secant step is
* under 1 ps, and that step is applied to the measured error instead of being
* simulated, which is good to about 0.2 ps. The first step at mid-rail
* assumes 0.5 fC/ps, the slope found at tt, and is always followed by a
* secant step. Each end of the window starts from the mid-rail shift and
* slope. Values live in shell variables, since
* each run opens a new plot.
set converged = 1
set measured = 0
set slope = 0.5e-15
foreach point 0.9 0.4 1.4
  alterparam vctl = $point
  set s_b = $start
  alterparam shift = $s_b
  reset
  run
  meas tran q integ i(vctrl) from=10.2n to=15.2n
  let step = -q/$slope

  set tries = 0
  let tries = 0
  if $measured = 1
    if abs(step) < 1
      let tries = 99
    end
  end
  while tries < 6
    let s_next = $s_b + step
    set s_a = $s_b
    set q_a = "$&q"
    set s_b = "$&s_next"
    alterparam shift = $s_b
    reset
    run
    meas tran q integ i(vctrl) from=10.2n to=15.2n
    let k = (q - $q_a)/($s_b - $s_a)
    let step = -q/k
    set slope = "$&k"
    set measured = 1
    let tries = $tries + 1
    set tries = "$&tries"
    if abs(step) < 1
      let tries = 99
    end
  end

  let vdiff = v(vco_p) - v(vco_n)
  let vheld = v(vs_p) - v(vs_n)
  meas tran t_strb when v(strb)=vdd/2 fall=3
  let t_near  = t_strb - 150p
  let t_from  = t_strb - 200p
  let t_after = t_strb + 40p
  meas tran t_zero when vdiff=0 rise=1 from=t_near
  meas tran v_held find vheld at=t_after
  meas tran t_sample when vdiff=v_held rise=1 from=t_from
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
    meas tran t_ref when v(refb)=vdd/2 rise=3
    meas tran t_vco_fall when vdiff=0 fall=1 from=t_from
    meas tran t_vs_fall when vheld=0 fall=1 from=t_from
    let track_lag_ps  = (t_vs_fall - t_vco_fall)*1e12
    let turnoff_ps    = sample_ps + track_lag_ps
    let hold_delay_ps = (t_strb - t_ref)*1e12
    let s_mid         = $s_b + step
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

.end
