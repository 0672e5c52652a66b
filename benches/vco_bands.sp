* ============================================================================
* vco_bands.sp  band coverage, tuning, swing and device stress of the VCO
* ============================================================================

.param code  = 8
.param stair = 1
.param fixed = 0

* ----------------------------------------------------------------------------
* Supplies, control and band bits
* ----------------------------------------------------------------------------

* VCTRL walks down from VDD to 0 V in one run a band, 9 ns a step. The last
* step is a 6 ns ramp, because a step to the rail would leave the varactor
* channels behind the limited channel bias for a few ns.
vdd    vdd    0      {vdd}
vddc   vddc   0      {vdd}
vvss   vss    0      0
vstair stair  0      pwl(0 {stair*vdd} 24n {stair*vdd} 24.5n {stair*1.4} 33n {stair*1.4}
+                        33.5n {stair*1.15} 42n {stair*1.15} 42.5n {stair*0.9} 51n {stair*0.9}
+                        51.5n {stair*0.65} 60n {stair*0.65} 60.5n {stair*0.4} 69n {stair*0.4}
+                        75n 0)
vfixed vctrl  stair  {fixed}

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

.include vco_loaded.sp
xvl    vctrl  band0  band1  band2  band3  vco_p  vco_n  vdd  vddc  vss  vco_loaded

* Kick the tank with a small imbalance, because a noiseless transient would
* stay at the balanced operating point.
.ic v(vco_p)=0.95 v(vco_n)=0.85

.option method=trap

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Device terminal pairs of the core and bank
* ----------------------------------------------------------------------------

* Every pair of terminals of every device in vco_core and cap_bank. VCO_P
* and the varactor channels meet no device that also reaches VSS.
set pair_a = ( vco_n vddc xvl.xvco.gate_n xvl.xvco.tail xvl.xvco.bias_n xvl.xvco.tail_b xvl.xvco.bias_v )
set pair_b = ( vss   vss  vss             vss           vss             vss             vss             )
set pair_a = ( $pair_a xvl.xvco.xbank.vmid xvl.xvco.vref vctrl )
set pair_b = ( $pair_b vss                 vss           vss   )
set pair_a = ( $pair_a vco_p vddc  vddc  vco_n           vco_n         xvl.xvco.gate_n vco_p           )
set pair_b = ( $pair_b vco_n vco_p vco_n xvl.xvco.gate_n xvl.xvco.tail xvl.xvco.tail   xvl.xvco.gate_n )
set pair_a = ( $pair_a xvl.xvco.gate_n xvl.xvco.bias_n vddc            )
set pair_b = ( $pair_b xvl.xvco.bias_n xvl.xvco.tail_b xvl.xvco.bias_n )
set pair_a = ( $pair_a vco_p          vco_n          xvl.xvco.var_p xvl.xvco.var_n vddc           vddc           vddc  )
set pair_b = ( $pair_b xvl.xvco.var_p xvl.xvco.var_n vctrl          vctrl          xvl.xvco.var_p xvl.xvco.var_n vctrl )
set pair_a = ( $pair_a xvl.xvco.var_p  xvl.xvco.var_n  vddc            vddc                )
set pair_b = ( $pair_b xvl.xvco.bias_v xvl.xvco.bias_v xvl.xvco.bias_v xvl.xvco.xbank.vmid )
set pair_a = ( $pair_a vddc          xvl.xvco.vref   vctrl           )
set pair_b = ( $pair_b xvl.xvco.vref xvl.xvco.bias_v xvl.xvco.bias_v )
set pair_a = ( $pair_a vco_p              vco_n              xvl.xvco.var_low_p xvl.xvco.var_low_n )
set pair_b = ( $pair_b xvl.xvco.var_low_p xvl.xvco.var_low_n vctrl              vctrl              )
set pair_a = ( $pair_a vddc               vddc               xvl.xvco.var_low_p xvl.xvco.var_low_n )
set pair_b = ( $pair_b xvl.xvco.var_low_p xvl.xvco.var_low_n xvl.xvco.bias_low  xvl.xvco.bias_low  )
set pair_a = ( $pair_a vddc              xvl.xvco.bias_low xvl.xvco.vref_low xvl.xvco.vref     vddc              xvl.xvco.vref_low )
set pair_b = ( $pair_b xvl.xvco.bias_low vss               vss               xvl.xvco.vref_low xvl.xvco.vref_low xvl.xvco.bias_low )
foreach bit 0 1 2 3
  set sp = xvl.xvco.xbank.sp$bit
  set sn = xvl.xvco.xbank.sn$bit
  set bias = xvl.xvco.xbank.bias$bit
  set gate = band$bit
  set pair_a = ( $pair_a $sp  $sn  $bias $gate $bias           $bias $sp    $sn    $sp  )
  set pair_b = ( $pair_b vss  vss  vss   vss   xvl.xvco.xbank.vmid $gate $gate  $gate  $sn  )
  set pair_a = ( $pair_a vco_p vco_n $sp   $sn   )
  set pair_b = ( $pair_b $sp   $sn   $bias $bias )
end
let pairs = 0
foreach node $pair_a
  let pairs = pairs + 1
end

* ----------------------------------------------------------------------------
* VCTRL steps and their reading windows
* ----------------------------------------------------------------------------

* Step s holds level[s] from step_from[s] to step_to[s], and the frequency
* and swing are read over its last 4.5 ns, from read_from[s], which hold ten
* periods down to 2.75 GHz. After a 0.25 V step the frequency moves within
* 2 ns and then creeps on by 1 to 5 MHz over the next 14 ns, against 17 to
* 26 MHz a step (a scratch run of band 8 at tt), so these readings lie a
* little short of the settled curve. The first step also lets the
* AC-coupled bias nodes settle from the start.
compose level     values 1.8   1.4     1.15    0.9     0.65    0.4     0
compose step_from values 10e-9 24e-9   33e-9   42e-9   51e-9   60e-9   69e-9
compose step_to   values 24e-9 33e-9   42e-9   51e-9   60e-9   69e-9   87e-9
compose read_from values 19.5e-9 28.5e-9 37.5e-9 46.5e-9 55.5e-9 64.5e-9 79e-9
let steps      = 7
let t_stop     = 87n
let t_start    = 10n
let t_bank     = 22n

* ----------------------------------------------------------------------------
* Results kept across runs
* ----------------------------------------------------------------------------

* Vectors made before the first transient live in the constant plot, the
* only one that every later run can still see.
let freq         = 0 * vector(112)
let swing_min    = 10
let swing_run    = 0
let swing_step   = 0
let stress       = 0
let stress_run   = 0
let stress_step  = 0
let worst        = 1
let bank_min     = 10
let bank_run     = 0
let failures     = 0
let decaying     = 0
let band_kvco    = 0
let idd_core     = 0
let power_core   = 0
let drift        = 0
let f_drift      = 0
let k = 0
let s = 0
let n = 0
let b = 0

* ----------------------------------------------------------------------------
* Sweep of bands down the VCTRL steps
* ----------------------------------------------------------------------------

* A band whose swing at the last step falls by more than 2 % between the two
* halves of its reading window is dying, and counts as a failure whatever its
* frequency reads.
while k < 16
  alterparam code = $&k
  reset
  tran 6p $&t_stop 0 6p
  let vd = v(vco_p) - v(vco_n)
  let level[0] = v(vddc)[0]

  let s = 0
  while s < steps
    let from = read_from[s]
    let to   = step_to[s]
    let t_a  = -1
    let t_b  = -1
    let wide = -1
    meas tran t_a  when vd=0 rise=1  td=$&from
    meas tran t_b  when vd=0 rise=11 td=$&from
    meas tran wide pp vd from=$&from to=$&to
    if t_a > 0 & t_b > t_a & t_b < to
      let freq[7*k+s] = 10 / (t_b - t_a) / 1e9
    else
      let failures = failures + 1
    end
    if wide / 2 < swing_min
      let swing_min  = wide / 2
      let swing_run  = k
      let swing_step = s
    end
    let s = s + 1
  end

  let last  = read_from[6]
  let half  = (read_from[6] + step_to[6]) / 2
  let early = -1
  let late  = -1
  meas tran early pp vd from=$&last to=$&half
  meas tran late  pp vd from=$&half to=$&t_stop
  if late < 0.98 * early
    let decaying = decaying + 1
  end

  let n = 1
  while n <= pairs
    let d = abs(v($pair_a[$&n]) - v($pair_b[$&n]))
    let peak = -1
    meas tran peak max d from=$&t_start to=$&t_stop
    if peak > stress
      let stress     = peak
      let stress_run = k
      let worst      = n
      let s = 0
      while s < steps
        let from = step_from[s]
        let to   = step_to[s]
        let part = -1
        meas tran part max d from=$&from to=$&to
        if part >= peak - 1e-6
          let stress_step = s
        end
        let s = s + 1
      end
    end
    let n = n + 1
  end

  * Switch nodes of the bits that are off in this band
  let b = 0
  let weight = 1
  while b < 4
    if floor(k / weight) - 2 * floor(k / (2 * weight)) eq 0
      let low_p = 10
      let low_n = 10
      meas tran low_p min v(xvl.xvco.xbank.sp$&b) from=$&t_bank to=$&t_stop
      meas tran low_n min v(xvl.xvco.xbank.sn$&b) from=$&t_bank to=$&t_stop
      if low_p < bank_min
        let bank_min = low_p
        let bank_run = k
      end
      if low_n < bank_min
        let bank_min = low_n
        let bank_run = k
      end
    end
    let weight = 2 * weight
    let b = b + 1
  end

  destroy all
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Band nearest 3.2 GHz over the window
* ----------------------------------------------------------------------------
let best = 1e3
let k = 0
while k < 16
  let centre = abs((freq[7*k+1] + freq[7*k+5]) / 2 - 3.2)
  if centre < best
    let best = centre
    let band_kvco = k
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Drift and supply on the lock band at VCTRL 0.9 V
* ----------------------------------------------------------------------------

* The mean frequency is taken over 140 periods from 100 ns and from 150 ns,
* which stay inside each 50 ns window down to 2.8 GHz.
alterparam code  = $&band_kvco
alterparam stair = 0
alterparam fixed = 0.9
reset
tran 6p 200n 0 6p
let vd = v(vco_p) - v(vco_n)
let t_1 = -1
let t_2 = -1
let t_3 = -1
let t_4 = -1
meas tran t_1 when vd=0 rise=1   td=100n
meas tran t_2 when vd=0 rise=141 td=100n
meas tran t_3 when vd=0 rise=1   td=150n
meas tran t_4 when vd=0 rise=141 td=150n
if t_1 > 0 & t_2 > t_1 & t_3 > 0 & t_4 > t_3
  let f_first  = 140 / (t_2 - t_1)
  let f_second = 140 / (t_4 - t_3)
  let drift    = abs(f_second - f_first) / f_first * 1e6 / 50
  let f_drift  = f_second / 1e9
else
  let failures = failures + 1
  let drift    = 1e3
end
let supply = -v(vddc) * i(vddc)
meas tran idd   avg i(vddc) from=190n to=200n
meas tran power avg supply  from=190n to=200n
let idd_core   = idd
let power_core = power

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let k = 0
while k < 16
  let f_0 = freq[7*k]
  let f_1 = freq[7*k+1]
  let f_2 = freq[7*k+2]
  let f_3 = freq[7*k+3]
  let f_4 = freq[7*k+4]
  let f_5 = freq[7*k+5]
  let f_6 = freq[7*k+6]
  let kvco_k = (f_1 - f_5) * 1e3
  echo "f_b{$&k}_vdd_ghz = $&f_0"
  echo "f_b{$&k}_1400mv_ghz = $&f_1"
  echo "f_b{$&k}_1150mv_ghz = $&f_2"
  echo "f_b{$&k}_900mv_ghz = $&f_3"
  echo "f_b{$&k}_650mv_ghz = $&f_4"
  echo "f_b{$&k}_400mv_ghz = $&f_5"
  echo "f_b{$&k}_0mv_ghz = $&f_6"
  echo "kvco_b$&k = $&kvco_k"
  let k = k + 1
end

* Frequency must fall with the band code and rise with VCTRL over the window.
let order_errors = 0
let k = 0
while k < 16
  if freq[7*k+1] <= freq[7*k+5]
    let order_errors = order_errors + 1
  end
  if k < 15
    if freq[7*k+8] >= freq[7*k+1] | freq[7*k+12] >= freq[7*k+5]
      let order_errors = order_errors + 1
    end
  end
  let k = k + 1
end

* Lock band slopes over the window in 0.25 V segments
let kvco_min = 1e6
let kvco_max = 0
let rising   = 1
let s = 1
while s < 5
  let slope = (freq[7*band_kvco+s] - freq[7*band_kvco+s+1]) / 0.25 * 1e3
  if slope <= 0
    let rising = 0
  end
  if slope < kvco_min
    let kvco_min = slope
  end
  if slope > kvco_max
    let kvco_max = slope
  end
  let s = s + 1
end
let kvco_ratio = 99
if rising > 0
  let kvco_ratio = kvco_max / kvco_min
end

let f_window = 0 * vector(32)
let k = 0
while k < 16
  let f_window[2*k]   = freq[7*k+5]
  let f_window[2*k+1] = freq[7*k+1]
  let k = k + 1
end
let f_low_ghz  = vecmin(f_window)
let f_high_ghz = vecmax(f_window)
let overlap    = 1e9
let step_max   = 0
let k = 0
while k < 15
  let upper = f_window[2*k+3]
  let lower = f_window[2*k]
  if f_window[2*k+1] < upper
    let upper = f_window[2*k+1]
  end
  if f_window[2*k+2] > lower
    let lower = f_window[2*k+2]
  end
  let pair_overlap = (upper - lower) * 1e3
  if pair_overlap < overlap
    let overlap = pair_overlap
  end
  let band_step = (f_window[2*k] - f_window[2*k+2]) * 1e3
  if band_step > step_max
    let step_max = band_step
  end
  let k = k + 1
end
let overlap_mhz    = overlap
let min_swing_v    = swing_min
let stress_v       = stress
let stress_vctrl   = level[stress_step]
let swing_vctrl    = level[swing_step]
let kvco_mhz_v     = (freq[7*band_kvco+1] - freq[7*band_kvco+5]) * 1e3
let idd_ma         = -idd_core * 1e3
let power_mw       = power_core * 1e3
let bank_node_min_v = bank_min
let drift_ppm_ns   = drift

* A failed measure leaves a zero in its slot, and a dying band reads a
* frequency from its ring-down, so either voids the band figures. Each void
* value lies on the failing side of its row.
if failures > 0 | decaying > 0 | order_errors > 0
  echo "measure failures: $&failures, decaying runs: $&decaying, order errors: $&order_errors"
  let f_low_ghz   = 99
  let f_high_ghz  = 0
  let overlap_mhz = -1e3
  let kvco_ratio  = 99
  let drift_ppm_ns = 1e3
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
echo "kvco_ratio = $&kvco_ratio"
echo "min_swing_v = $&min_swing_v"
echo "swing_band = $&swing_run"
echo "swing_vctrl = $&swing_vctrl"
echo "stress_v = $&stress_v"
echo "stress_band = $&stress_run"
echo "stress_vctrl = $&stress_vctrl"
* Inside a list index ngspice cuts $&name at an underscore, so the index of
* the worst pair has a plain name.
echo "stress across $pair_a[$&worst] and $pair_b[$&worst]"
echo "bank_node_min_v = $&bank_node_min_v"
echo "bank_node_band = $&bank_run"
echo "drift_ppm_ns = $&drift_ppm_ns"
echo "f_drift_ghz = $&f_drift"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
.endc

.end
