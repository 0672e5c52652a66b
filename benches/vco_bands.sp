* ============================================================================
* vco_bands.sp  band coverage, swing and device stress of the VCO
* ============================================================================

.param vctl = 0.9
.param code = 8

* ----------------------------------------------------------------------------
* Supplies, control and band bits
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
vddc   vddc   0      {vdd}
vvss   vss    0      0
vctrl  vctrl  0      {vctl}

vb0    b0     0      {vdd*(code-2*floor(code/2))}
vb1    b1     0      {vdd*(floor(code/2)-2*floor(code/4))}
vb2    b2     0      {vdd*(floor(code/4)-2*floor(code/8))}
vb3    b3     0      {vdd*floor(code/8)}
rb0    b0     band0  1k
rb1    b1     band1  1k
rb2    b2     band2  1k
rb3    b3     band3  1k

* ----------------------------------------------------------------------------
* Core, coil and tank loads
* ----------------------------------------------------------------------------
xvco   vctrl  band0  band1  band2  band3  vco_p  vco_n  vddc  vss  vco_core
xcoil  vco_p  vco_n  0      coil
cwp    vco_p  0      6f
cwn    vco_n  0      6f

* ----------------------------------------------------------------------------
* Tank loads: sampler with its dummies, divider and output buffers
* ----------------------------------------------------------------------------

* The strobes are held with the main sampler holding and the dummies
* tracking, the load that the tank sees for all but one VCO period of each
* reference cycle.
vstrb   strb    0     0
vstrbb  strbb   0     {vdd}
vstrbd  strbd   0     {vdd}
xsspd   vco_p  vco_n  strb  strbb  strbd  vs_p  vs_n  vdd  0  sspd
xdivbuf vco_n  vcod   vdd   0      div_buf
xdiv16  vcod   div    vdd   0      div16
vtrim   trim_hi 0     {vdd}
rtrim5  trim_hi trim5 1k
rtrim4  0      trim4  1k
rtrim3  0      trim3  1k
rtrim2  0      trim2  1k
rtrim1  0      trim1  1k
rtrim0  0      trim0  1k
xoutbuf vco_p  trim0  trim1  trim2  trim3  trim4  trim5  clk_out  vdd  0  out_buf
cload   clk_out 0     55f
cvs_p   vs_p   0      1f
cvs_n   vs_n   0      1f
cdiv    div    0      5f

* Kick the tank with a small imbalance, because a noiseless transient would
* stay at the balanced operating point.
.ic v(vco_p)=0.95 v(vco_n)=0.85

.option method=trap

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Device terminal pairs of the core and bank
* ----------------------------------------------------------------------------

* Every pair of terminals of every device in vco_core and cap_bank. VCO_P,
* the varactor channels and VCTRL meet no device that also reaches VSS.
set pair_a = ( vco_n vddc xvco.gate_n xvco.tail xvco.bias_n xvco.tail_b xvco.bias_v )
set pair_b = ( vss   vss  vss         vss       vss         vss         vss         )
set pair_a = ( $pair_a xvco.xbank.vmid )
set pair_b = ( $pair_b vss             )
set pair_a = ( $pair_a vco_p vddc  vddc  vco_n       vco_n     xvco.gate_n vco_p       )
set pair_b = ( $pair_b vco_n vco_p vco_n xvco.gate_n xvco.tail xvco.tail   xvco.gate_n )
set pair_a = ( $pair_a xvco.gate_n xvco.bias_n vddc        )
set pair_b = ( $pair_b xvco.bias_n xvco.tail_b xvco.bias_n )
set pair_a = ( $pair_a vco_p      vco_n      xvco.var_p xvco.var_n vddc       vddc       vddc  )
set pair_b = ( $pair_b xvco.var_p xvco.var_n vctrl      vctrl      xvco.var_p xvco.var_n vctrl )
set pair_a = ( $pair_a xvco.var_p  xvco.var_n  vddc        vddc            )
set pair_b = ( $pair_b xvco.bias_v xvco.bias_v xvco.bias_v xvco.xbank.vmid )
foreach bit 0 1 2 3
  set sp = xvco.xbank.sp$bit
  set sn = xvco.xbank.sn$bit
  set bias = xvco.xbank.bias$bit
  set gate = band$bit
  set pair_a = ( $pair_a $sp  $sn  $bias $gate $bias           $bias $sp    $sn    $sp  )
  set pair_b = ( $pair_b vss  vss  vss   vss   xvco.xbank.vmid $gate $gate  $gate  $sn  )
  set pair_a = ( $pair_a vco_p vco_n $sp   $sn   )
  set pair_b = ( $pair_b $sp   $sn   $bias $bias )
end
let pairs = 0
foreach node $pair_a
  let pairs = pairs + 1
end

* ----------------------------------------------------------------------------
* Results kept across runs
* ----------------------------------------------------------------------------

* Vectors made before the first transient live in the constant plot, the
* only one that every later run can still see.
let vctrl_end    = vector(2)
let vctrl_end[0] = 0.4
let vctrl_end[1] = 1.4
let f_end        = 0 * vector(32)
let f_inner      = 0 * vector(3)
let step_vctrl   = 0.25
let swing_min    = 10
let swing_run    = 0
let stress       = 0
let stress_run   = 0
let worst        = 1
let failures     = 0
let decaying     = 0
let band_kvco    = 0
let idd_core     = 0
let power_core   = 0
let k = 0
let e = 0
let n = 0
let j = 0

* ----------------------------------------------------------------------------
* Sweep of bands and VCTRL window ends
* ----------------------------------------------------------------------------

* Each run is read in two windows after 32 ns, when the AC-coupled bias of
* the nfet gate and the varactors has settled to within about 1 % of swing.
* A band whose late swing falls under 0.98 of its early swing is dying from
* the kick and counts as a failure, whatever its frequency reads.
while k < 16
  alterparam code = $&k
  let e = 0
  while e < 2
    let vc = vctrl_end[e]
    alterparam vctl = $&vc
    reset
    tran 6p 40n 0 6p
    let vd = v(vco_p) - v(vco_n)

    let t_start = -1
    let t_stop  = -1
    let early   = -1
    let late    = -1
    meas tran t_start when vd=0 rise=1  td=30n
    meas tran t_stop  when vd=0 rise=21 td=30n
    meas tran early   pp vd from=32n to=36n
    meas tran late    pp vd from=36n to=40n
    let run = 2*k + e
    if t_start > 0 & t_stop > t_start
      let f_end[run] = 20 / (t_stop - t_start) / 1e9
    else
      let failures = failures + 1
    end
    if late < 0.98 * early
      let decaying = decaying + 1
    end
    if late / 2 < swing_min
      let swing_min = late / 2
      let swing_run = run
    end

    let n = 1
    while n <= pairs
      let d = abs(v($pair_a[$&n]) - v($pair_b[$&n]))
      let peak = -1
      meas tran peak max d from=10n to=40n
      if peak > stress
        let stress      = peak
        let stress_run  = run
        let worst       = n
      end
      let n = n + 1
    end

    let e = e + 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Band nearest 3.2 GHz across the window
* ----------------------------------------------------------------------------
let best = 1e3
let k = 0
while k < 16
  let centre = abs((f_end[2*k] + f_end[2*k+1]) / 2 - 3.2)
  if centre < best
    let best = centre
    let band_kvco = k
  end
  let k = k + 1
end

alterparam code = $&band_kvco
let j = 0
while j < 3
  let vc = 0.65 + j * step_vctrl
  alterparam vctl = $&vc
  reset
  tran 6p 40n 0 6p
  let vd = v(vco_p) - v(vco_n)
  let t_start = -1
  let t_stop  = -1
  meas tran t_start when vd=0 rise=1  td=30n
  meas tran t_stop  when vd=0 rise=21 td=30n
  if t_start > 0 & t_stop > t_start
    let f_inner[j] = 20 / (t_stop - t_start) / 1e9
  else
    let failures = failures + 1
  end
  if j eq 1
    let supply = -v(vddc) * i(vddc)
    meas tran idd   avg i(vddc) from=30n to=40n
    meas tran power avg supply  from=30n to=40n
    let idd_core   = idd
    let power_core = power
  end
  let j = j + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let window = vctrl_end[1] - vctrl_end[0]
let k = 0
while k < 16
  let f_lo_k = f_end[2*k]
  let f_hi_k = f_end[2*k+1]
  let kvco_k = (f_hi_k - f_lo_k) * 1e3 / window
  echo "f_lo_b$&k = $&f_lo_k"
  echo "f_hi_b$&k = $&f_hi_k"
  echo "kvco_b$&k = $&kvco_k"
  let k = k + 1
end

* Frequency must fall with the band code and rise with VCTRL.
let order_errors = 0
let k = 0
while k < 16
  if f_end[2*k+1] <= f_end[2*k]
    let order_errors = order_errors + 1
  end
  if k < 15
    if f_end[2*k+2] >= f_end[2*k] | f_end[2*k+3] >= f_end[2*k+1]
      let order_errors = order_errors + 1
    end
  end
  let k = k + 1
end
let curve = vector(5)
let curve[0] = f_end[2*band_kvco]
let curve[1] = f_inner[0]
let curve[2] = f_inner[1]
let curve[3] = f_inner[2]
let curve[4] = f_end[2*band_kvco+1]
let kvco_min = 1e6
let kvco_max = 0
let j = 0
while j < 4
  let slope = (curve[j+1] - curve[j]) / step_vctrl * 1e3
  if slope <= 0
    let order_errors = order_errors + 1
  end
  if slope < kvco_min
    let kvco_min = slope
  end
  if slope > kvco_max
    let kvco_max = slope
  end
  let j = j + 1
end

let f_low_ghz  = vecmin(f_end)
let f_high_ghz = vecmax(f_end)
let overlap    = 1e9
let step_max   = 0
let k = 0
while k < 15
  let upper = f_end[2*k+3]
  let lower = f_end[2*k]
  if f_end[2*k+1] < upper
    let upper = f_end[2*k+1]
  end
  if f_end[2*k+2] > lower
    let lower = f_end[2*k+2]
  end
  let pair_overlap = (upper - lower) * 1e3
  if pair_overlap < overlap
    let overlap = pair_overlap
  end
  let band_step = (f_end[2*k] - f_end[2*k+2]) * 1e3
  if band_step > step_max
    let step_max = band_step
  end
  let k = k + 1
end
let overlap_mhz  = overlap
let min_swing_v  = swing_min
let stress_v     = stress
let stress_band  = floor(stress_run / 2)
let stress_vctrl = vctrl_end[stress_run - 2 * stress_band]
let swing_band   = floor(swing_run / 2)
let swing_vctrl  = vctrl_end[swing_run - 2 * swing_band]
let kvco_mhz_v   = (curve[4] - curve[0]) * 1e3 / window
let idd_ma       = -idd_core * 1e3
let power_mw     = power_core * 1e3

* A failed measure leaves a zero in its slot, and a dying band reads a
* frequency from its ring-down, so either voids the band figures. Each void
* value lies on the failing side of its row.
if failures > 0 | decaying > 0 | order_errors > 0
  echo "measure failures: $&failures, decaying runs: $&decaying, order errors: $&order_errors"
  let f_low_ghz   = 99
  let f_high_ghz  = 0
  let overlap_mhz = -1e3
end
if decaying > 0
  let min_swing_v = 0
end

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_mhz = $&overlap_mhz"
echo "band_step_max_mhz = $&step_max"
echo "band_kvco = $&band_kvco"
echo "kvco_mhz_v = $&kvco_mhz_v"
echo "kvco_min_mhz_v = $&kvco_min"
echo "kvco_max_mhz_v = $&kvco_max"
echo "min_swing_v = $&min_swing_v"
echo "swing_band = $&swing_band"
echo "swing_vctrl = $&swing_vctrl"
echo "stress_v = $&stress_v"
echo "stress_band = $&stress_band"
echo "stress_vctrl = $&stress_vctrl"
* Inside a list index ngspice cuts $&name at an underscore, so the index of
* the worst pair has a plain name.
echo "stress across $pair_a[$&worst] and $pair_b[$&worst]"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
.endc

.end
