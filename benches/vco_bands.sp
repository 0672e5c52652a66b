* ============================================================================
* vco_bands.sp  band coverage and tuning gain of the VCO
* ============================================================================

.param vctl = 0.9
.param code = 8

* ----------------------------------------------------------------------------
* Supply, control and band bits
* ----------------------------------------------------------------------------
vdd    vdd    0      {vdd}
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
xvco   vctrl  band0  band1  band2  band3  vco_p  vco_n  vdd  0  vco_core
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

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
.control
set num_threads=1

let f_lo     = vector(16)
let f_hi     = vector(16)
let amp_min  = 10
let failures = 0

let k = 0
while k < 16
  alterparam code = $&k

  alterparam vctl = 0.3
  reset
  tran 6p 20n 0 6p
  let vd = v(vco_p) - v(vco_n)
  let t_start = -1
  let t_stop  = -1
  meas tran t_start when vd=0 rise=1  td=10n
  meas tran t_stop  when vd=0 rise=21 td=10n
  meas tran vd_max  max vd from=10n to=20n
  meas tran vd_min  min vd from=10n to=20n
  if t_start > 0 & t_stop > t_start
    let f_lo[k] = 20 / (t_stop - t_start) / 1e9
  else
    let failures = failures + 1
  end
  let amp = (vd_max - vd_min) / 2
  if amp < amp_min
    let amp_min = amp
  end

  alterparam vctl = 1.5
  reset
  tran 6p 20n 0 6p
  let vd = v(vco_p) - v(vco_n)
  let t_start = -1
  let t_stop  = -1
  meas tran t_start when vd=0 rise=1  td=10n
  meas tran t_stop  when vd=0 rise=21 td=10n
  meas tran vd_max  max vd from=10n to=20n
  meas tran vd_min  min vd from=10n to=20n
  if t_start > 0 & t_stop > t_start
    let f_hi[k] = 20 / (t_stop - t_start) / 1e9
  else
    let failures = failures + 1
  end
  let amp = (vd_max - vd_min) / 2
  if amp < amp_min
    let amp_min = amp
  end

  let k = k + 1
end

* band 8 at mid-window for supply current and swing
alterparam code = 8
alterparam vctl = 0.9
reset
tran 6p 20n 0 6p
let vd = v(vco_p) - v(vco_n)
meas tran idd     avg i(vdd) from=10n to=20n
meas tran vd_max  max vd     from=10n to=20n
meas tran vd_min  min vd     from=10n to=20n
let idd_ma  = -idd * 1e3
let swing_v = (vd_max - vd_min) / 2

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let k = 0
while k < 16
  let f_lo_k = f_lo[k]
  let f_hi_k = f_hi[k]
  let kvco_k = (f_hi_k - f_lo_k) / 1.2 * 1e3
  echo "f_lo_b$&k = $&f_lo_k"
  echo "f_hi_b$&k = $&f_hi_k"
  echo "kvco_b$&k = $&kvco_k"
  let k = k + 1
end

let f_low_ghz  = vecmin(f_lo)
let f_high_ghz = vecmax(f_hi)
let overlap    = 1e9
let k = 0
while k < 15
  let upper = f_hi[k+1]
  let lower = f_lo[k]
  if f_hi[k] < upper
    let upper = f_hi[k]
  end
  if f_lo[k+1] > lower
    let lower = f_lo[k+1]
  end
  let pair = (upper - lower) * 1e3
  if pair < overlap
    let overlap = pair
  end
  let k = k + 1
end
let overlap_mhz = overlap

* A failed frequency measure leaves a zero in its slot; make the figures fail.
if failures > 0
  echo "measure failures: $&failures"
  let f_low_ghz   = 0
  let f_high_ghz  = 0
  let overlap_mhz = -1e3
end

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_mhz = $&overlap_mhz"
echo "idd_ma = $&idd_ma"
echo "swing_v = $&swing_v"
echo "swing_min_v = $&amp_min"
.endc

.end
