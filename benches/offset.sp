* ============================================================================
* offset.sp  static phase error of pulser, sampler and gm pump
* ============================================================================

.param hold  = 10.8n
.param shift = 0
.param fvco  = 3.2g
.param tzc   = {hold + shift*1p}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vsspd   sspd_en  0        {vdd}
ibgm    vdd      ib_gm    20u
vctrl   vctrl    0        {vdd/2}
vcm     vcm      0        {vdd/2}

* ----------------------------------------------------------------------------
* Reference, 50 ohm source with 40 ps edges
* ----------------------------------------------------------------------------

vref    ref_src  0        pulse(0 {vdd} 0.2n 40p 40p 2.46n 5n)
rref    ref_src  refb     50

* ----------------------------------------------------------------------------
* Tank source
* ----------------------------------------------------------------------------

* Each tank node is a Norton model of its half of the tank: 1 nH and 2.47 pF
* resonant at fvco, 200 ohm for Q = 10, driven by 2.5 mA for 0.5 V peak. The
* phase is set so that the differential voltage would rise through zero at tzc.
itank_p vcm      vco_p    sin(0  2.5m {fvco} 0 0 {-360*fvco*tzc})
itank_n vcm      vco_n    sin(0 -2.5m {fvco} 0 0 {-360*fvco*tzc})
ltank_p vco_p    vcm      1n
ltank_n vco_n    vcm      1n
ctank_p vco_p    0        2.47p
ctank_n vco_n    0        2.47p
rtank_p vco_p    vcm      200
rtank_n vco_n    vcm      200

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

xpulser refb strb strbb strbd pump refp vdd 0 pulser
xsspd   vco_p vco_n strb strbb strbd vs_p vs_n vdd 0 sspd
xgm     vs_p vs_n pump sspd_en ib_gm vctrl vdd 0 gm_pump
crefp   refp     0        10f

.option method=trap
.tran 2p 15.2n 0 6p

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Hold instant
* ----------------------------------------------------------------------------

run
meas tran t_hold when v(strb)=vdd/2 fall=3
alterparam hold = $&t_hold

* ----------------------------------------------------------------------------
* Zero-charge search
* ----------------------------------------------------------------------------

* False position on the VCO shift in ps against the net pump charge over the
* third reference cycle, with the Illinois step against a stuck end. Values
* live in shell variables, since each run opens a new plot.
set lo = -60
set hi = 60
alterparam shift = $lo
reset
run
meas tran q integ i(vctrl) from=10.2n to=15.2n
set q_lo = "$&q"
alterparam shift = $hi
reset
run
meas tran q integ i(vctrl) from=10.2n to=15.2n
set q_hi = "$&q"

set side = 0
let step = 0
while step < 12
  let shift = $lo - $q_lo*($hi - $lo)/($q_hi - $q_lo)
  set shift = "$&shift"
  set step = "$&step"
  alterparam shift = $shift
  reset
  run
  meas tran q integ i(vctrl) from=10.2n to=15.2n
  if q < 0
    set lo = $shift
    set q_lo = "$&q"
    if $side = -1
      let half = $q_hi/2
      set q_hi = "$&half"
    end
    set side = -1
  else
    set hi = $shift
    set q_hi = "$&q"
    if $side = 1
      let half = $q_lo/2
      set q_lo = "$&half"
    end
    set side = 1
  end
  let step = $step + 1
  if abs(q) < 1e-18
    let step = 99
  end
end

* ----------------------------------------------------------------------------
* Figures at zero charge
* ----------------------------------------------------------------------------

let vdiff = v(vco_p) - v(vco_n)
let vheld = v(vs_p) - v(vs_n)
meas tran t_strb when v(strb)=vdd/2 fall=3
meas tran t_ref when v(refb)=vdd/2 rise=3
let t_from = t_strb - 200p
let t_near = t_strb - 150p
meas tran t_zero when vdiff=0 rise=1 from=t_near
let t_after = t_strb + 40p
meas tran v_held find vheld at=t_after
meas tran t_sample when vdiff=v_held rise=1 from=t_from
meas tran t_vco_fall when vdiff=0 fall=1 from=t_from
meas tran t_vs_fall when vheld=0 fall=1 from=t_from

let phase_error_ps = (t_zero - t_strb)*1e12
let track_lag_ps   = (t_vs_fall - t_vco_fall)*1e12
let sample_ps      = (t_sample - t_strb)*1e12
let turnoff_ps     = sample_ps + track_lag_ps
let pump_offset_ps = phase_error_ps - sample_ps
let net_charge_fc  = q*1e15
let hold_delay_ps  = (t_strb - t_ref)*1e12
echo "phase_error_ps = $&phase_error_ps"
echo "turnoff_ps = $&turnoff_ps"
echo "track_lag_ps = $&track_lag_ps"
echo "pump_offset_ps = $&pump_offset_ps"
echo "net_charge_fc = $&net_charge_fc"
echo "hold_delay_ps = $&hold_delay_ps"
.endc

.end
