dz: helper dead zone and lock offset, VCO core against a sliding reference
* ============================================================================
* dz.sp  helper dead zone and lock offset on the VCO core
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}

xbias    ib_gm    ib_cp    ib_cmp   vmid     vdd  0  bias
xcmp_rx  ib_cmp   ib_cmp   0        0        sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvmid    vmid     0  20f

* ----------------------------------------------------------------------------
* Controls, held as pll_ctrl holds them in lock
* ----------------------------------------------------------------------------

* The band bits and VCTRL are changed by the control block once the probe has
* read the start band. The VCTRL source stands in for the loop filter, so the
* pumps run into a held node.
vband0   b0_src   0  {vdd}
vband1   b1_src   0  {vdd}
vband2   b2_src   0  {vdd}
vband3   b3_src   0  0
rband0   b0_src   band0  1k
rband1   b1_src   band1  1k
rband2   b2_src   band2  1k
rband3   b3_src   band3  1k
vforce   vctrl    0  0.9

vtrim    trim_hi  0  {vdd}
rtrim5   trim_hi  trim5  1k
rtrim4   0        trim4  1k
rtrim3   0        trim3  1k
rtrim2   0        trim2  1k
rtrim1   0        trim1  1k
rtrim0   0        trim0  1k

rsspd_en vdd      sspd_en  1k
rfll_en  vdd      fll_en   1k
vclr     clr      0  pulse(0 {vdd} 0 50p 50p 10n 1)

* ----------------------------------------------------------------------------
* Reference at REFB
* ----------------------------------------------------------------------------

* The reference runs at 200 MHz while the VCO settles, so that the pulser
* and the sampler load the tank as in lock. The control block then moves the
* later edges onto the sweep. Its delay keeps every edge of the first part
* at least 2 ns from the stop that reads the VCO.
vref     ref_src  0  pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
rref     ref_src  refb  50

* ----------------------------------------------------------------------------
* Oscillator, sampler and helper
* ----------------------------------------------------------------------------

xvco     vctrl band0 band1 band2 band3 vco_p vco_n vdd 0   vco_core
xcoil    vco_p vco_n 0                                     coil
xpulser  refb strb strbb strbd pump refp vdd 0             pulser
xsspd    vco_p vco_n strb strbb strbd vs_p vs_n vdd 0      sspd
xgm_pump vs_p vs_n pump sspd_en ib_gm vctrl vdd 0          gm_pump
xdiv_buf vco_n vcod vdd 0                                  div_buf
xdiv16   vcod div vdd 0                                    div16
xcnt     div cnt vdd 0                                     cnt_div4
xpfd     refp div clr upd dnd flag vdd 0                   pfd_dz
xhelper  upd dnd fll_en ib_cp vctrl_cp vdd 0               helper_cp
vhelper  vctrl_cp vctrl 0
xout_buf vco_p trim0 trim1 trim2 trim3 trim4 trim5 clk_out vdd 0  out_buf

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Wire loads as in pll_analog. CLK_OUT carries the converter's 50 fF, and the
* duty detector's RC input stands as 5 fF more.
cw_vco_p vco_p    0  6f
cw_vco_n vco_n    0  6f
cw_refb  refb     0  8f
cw_strb  strb     0  4f
cw_strbb strbb    0  4f
cw_strbd strbd    0  4f
cw_pump  pump     0  3f
cw_refp  refp     0  6f
cw_vs_p  vs_p     0  1f
cw_vs_n  vs_n     0  1f
cw_vcod  vcod     0  3f
cw_div   div      0  5f
cw_cnt   cnt      0  20f
cw_upd   upd      0  2f
cw_dnd   dnd      0  2f
cw_flag  flag     0  20f
cw_ib_gm ib_gm    0  10f
cw_ib_cp ib_cp    0  10f
cw_ibcmp ib_cmp   0  10f
cload    clk_out  0  55f

* ----------------------------------------------------------------------------
* Start
* ----------------------------------------------------------------------------

* A 20 mV kick starts the tank. The bank's nodes are set for the start band
* (bits 0 to 2 on), without which the operating point failed at fast.
.ic v(vco_p)={vdd/2+0.02} v(vco_n)={vdd/2-0.02}
.nodeset v(xvco.xbank.sp0)=0 v(xvco.xbank.sn0)=0 v(xvco.xbank.bias0)=0
+ v(xvco.xbank.sp1)=0 v(xvco.xbank.sn1)=0 v(xvco.xbank.bias1)=0
+ v(xvco.xbank.sp2)=0 v(xvco.xbank.sn2)=0 v(xvco.xbank.bias2)=0
+ v(xvco.xbank.sp3)={0.56*vdd} v(xvco.xbank.sn3)={0.56*vdd} v(xvco.xbank.bias3)={0.56*vdd}
+ v(xvco.xbank.vmid)={0.56*vdd}

* The detector's four flops start cleared. In one run at fast without it the
* first time step after a gmin-stepped operating point failed; nodesets on
* other nodes also let that step converge, so this start is not shown to be
* the cure.
.nodeset v(xpfd.up_ref)=0 v(xpfd.up_div)=0 v(xpfd.dn_ref)=0 v(xpfd.dn_div)=0

* With the kit's cells as drawn, the operating point fails at fast in some
* mismatch samples. A 1 TOhm shunt from every node to ground (under 2 pA a
* node), up to 50 iterations a time point and the bias block's nodes started
* at their values at fast let samples 2 and 5 converge, but samples 3 and 6
* then fail and sample 4 runs to the bench's limit (CI run of the work on the
* replica), against samples 5 and 2 without them: a stand-in, not a cure.
.nodeset v(xbias.casc_g)=1.135 v(xbias.ptat_g)=1.206 v(xbias.nbias)=0.579 v(xbias.drain_b)=0.580
+ v(xbias.node_r)=0.057 v(xbias.emit_a)=0.881 v(xbias.ctat_f)=0.881 v(xbias.ctat_g)=1.180
+ v(xbias.ctat_d)=1.132 v(xbias.ctat_t)=0.259 v(xbias.tail_g)=0.665 v(xbias.kick)=0.013
.option rshunt=1e12 itl4=50

.save v(vdd) v(vco_p) v(vco_n) v(strb) v(refb) v(refp) v(xpfd.refd) v(vcod) v(div) v(upd) v(dnd) i(vhelper)

.control
set num_threads=1
option klu

* ----------------------------------------------------------------------------
* Plan
* ----------------------------------------------------------------------------

* The band is chosen as the band search would: 1/f^2 rises by about
* band_share of its value per code, so one probe band places the others.
* VCTRL then moves to the lock point along a typical gain. The reference's
* rising edges fall at 1 ns plus whole periods, so t_check lies in a low half.
* The tank reaches its full swing and frequency within 2 ns of the kick at
* every corner, so the probe reads it from then on. The search of the charge
* window (see Sweep) takes coarse steps, halves its brackets to under fine,
* jumps by jump into the window and stops after longest cycles. Halving an
* 80 ps bracket four times leaves 5 ps.
let f_target   = 3.2e9
let band_start = 7
let band_share = 0.0203
let kvco       = 95e6
let vmid       = 0.9
let coarse     = 80p
let fine       = 6p
let jump       = 120p
let widest     = 130p
let sweep_from = 320p
let outward    = 3
let longest    = 24
let charge_edge = 4f
let settling   = 1.002
let t_probe    = 7.5n
let t_check    = 15.5n

* ----------------------------------------------------------------------------
* Probe of the start band at VMID
* ----------------------------------------------------------------------------

stop when time > $&t_probe
tran 2p 250n 0 6.25p
let vhalf = v(vdd)[0] / 2
let high = 2 * vhalf
meas tran p_a when v(vco_p)=v(vco_n) rise=1 td=2n
meas tran p_b when v(vco_p)=v(vco_n) rise=17 td=2n
let f_probe = 16 / (p_b - p_a)
let band = band_start + floor((f_probe ^ 2 / f_target ^ 2 - 1) / band_share + 0.5)
if band < 0
  let band = 0
end
if band > 15
  let band = 15
end
let f_band = f_probe / sqrt(1 + band_share * (band - band_start))
let vctrl = vmid + (f_target - f_band) / kvco
if vctrl < 0.4
  let vctrl = 0.4
end
if vctrl > 1.4
  let vctrl = 1.4
end
let level0 = high * (band - 2 * floor(band / 2))
let level1 = high * (floor(band / 2) - 2 * floor(band / 4))
let level2 = high * (floor(band / 4) - 2 * floor(band / 8))
let level3 = high * floor(band / 8)
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3
alter vforce dc = $&vctrl

* ----------------------------------------------------------------------------
* Band check on the settling VCO
* ----------------------------------------------------------------------------

* The probe reads the VCO in its first 7 ns, and 8 ns after a band change it
* still runs 0.12 to 0.39 % below its frequency in the sweep (tt to slow),
* which at slow placed the lock one band low. The band is checked again from
* the frequency in the chosen band 1.5 to 6.5 ns after the change, raised by
* settling and taken back to VMID. Read from 1.5 to 5 ns, it kept slow one
* band low. A moved band settles 10 ns before the sweep, which sets its
* period again in its second cycle.
delete all
stop when time > $&t_check
resume
meas tran c_a when v(vco_p)=v(vco_n) rise=1 td=9n
meas tran c_b when v(vco_p)=v(vco_n) rise=17 td=9n
let f_check = settling * 16 / (c_b - c_a) - kvco * (vctrl - vmid)
let moved = floor((f_check ^ 2 / f_target ^ 2 - 1) / band_share + 0.5)
let t_read = t_check
if moved ne 0
  let band = band + moved
  if band < 0
    let band = 0
  end
  if band > 15
    let band = 15
  end
  let vctrl = vmid + (f_target - f_check / sqrt(1 + band_share * moved)) / kvco
  if vctrl < 0.4
    let vctrl = 0.4
  end
  if vctrl > 1.4
    let vctrl = 1.4
  end
  let level0 = high * (band - 2 * floor(band / 2))
  let level1 = high * (floor(band / 2) - 2 * floor(band / 4))
  let level2 = high * (floor(band / 4) - 2 * floor(band / 8))
  let level3 = high * floor(band / 8)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vband3 dc = $&level3
  alter vforce dc = $&vctrl
  let t_read = t_check + 10n
  delete all
  stop when time > $&t_read
  resume
end

* ----------------------------------------------------------------------------
* VCO, divider and reference path before the sweep
* ----------------------------------------------------------------------------

let t_from = t_read - 4n
let t_edge = t_read - 5.5n
meas tran s_a when v(vco_p)=v(vco_n) rise=1 td=$&t_from
meas tran s_b when v(vco_p)=v(vco_n) rise=12 td=$&t_from
meas tran t_div when v(div)=$&vhalf rise=1 td=$&t_edge
meas tran t_refb when v(refb)=$&vhalf rise=1 td=$&t_edge
meas tran t_refp when v(refp)=$&vhalf rise=1 td=$&t_edge
meas tran t_refd when v(xpfd.refd)=$&vhalf rise=1 td=$&t_edge
let f_vco = 11 / (s_b - s_a)
let t_div16 = 16 / f_vco
let path = t_refp - t_refb
let replica = t_refd - t_refp

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* The reference now runs coarse short of sixteen VCO periods, so DIV drifts
* later against REFP by about coarse a cycle. The first cycle of the sweep has
* DIV sweep_from ahead of the PFD's replica delay, beyond the DND side's edge
* of the helper's charge window.
let period = t_div16 - coarse
let first = t_div - path - replica + sweep_from
let count = floor((t_read + 0.5n - first) / t_div16) + 1
let first = first + count * t_div16
let width = period / 2 - 40p
alter @vref[pulse] = [ 0 $&high $&first 40p 40p $&width $&period ]

* The VCO is still settling from the band change, and its frequency rose by
* up to 0.3 % over the sweep at slow. Sixteen of its periods are read again in
* the second cycle's low half, where the search below starts.
let edge = first + period
let t_fix = edge + 0.7 * period
let t_from = first + 0.1 * period
delete all
stop when time > $&t_fix
resume
meas tran w_a when v(vco_p)=v(vco_n) rise=1 td=$&t_from
meas tran w_b when v(vco_p)=v(vco_n) rise=23 td=$&t_from
let f_vco = 22 / (w_b - w_a)
let t16 = 16 / f_vco

* Search of the charge window
* Each cycle is read in its low half, after the helper's pulse: the charge
* that helper_cp moved into VCTRL from 0.35 of sixteen VCO periods before its
* REFB edge to 0.65 after it, and the helper's error err, DIV's rising edge
* less REFD's. A cycle moving less than charge_edge either way is quiet. The
* next REFB edge is then placed so that err moves to the phase's target. The
* VCO drifts on against t16, so DIV moved by 2 to 9 ps a cycle less than
* planned at slow (run dzq_try1_slow); the last cycle's shortfall is added to
* the next step.
*   1  DND side: coarse steps while the helper pulls down. Where the first
*      cycle is already quiet, the steps go outward, at most outward of them.
*   2  DND edge: the innermost charged cycle lo and the outermost quiet cycle
*      hi bracket the edge, and each cycle halves the bracket until it is
*      under fine. A charged cycle above hi goes back to 1.
*   3  Window: a jump past hi, then coarse steps until the helper pulls up.
*   4  UP edge: the innermost quiet cycle lo and the charged cycle hi, halved
*      as in 2. The run then goes on to 0.9 of the last period, so that the
*      post script's window holds the last cycle.
* No step exceeds widest either way, so that the VCO's phase at the hold
* moves by under half a period a cycle. A charge of the wrong sign on a side,
* a failed measure or more than longest cycles ends the sweep there, so the
* post script finds an edge missing or unresolved and fails.
let phase = 1
let cycles = 0
let out_steps = 0
let dn_seen = 0
let quiet_seen = 0
let quiet_at = 0
let lo = 0
let hi = 0
let dn_hi = 0
let quiet_up = 0
let target = 0
let step = 0
let err_last = 0
let shortfall = 0
let done = 0
while done eq 0
  let t_open = edge - 0.35 * t16
  let t_look = edge + 0.65 * t16
  if cycles > 0
    delete all
    stop when time > $&t_look
    resume
  end
  let q_cyc = 1
  let t_rd = 0
  let t_dv = 0
  meas tran q_cyc integ i(vhelper) from=$&t_open to=$&t_look
  meas tran t_rd when v(xpfd.refd)=$&vhalf rise=1 td=$&edge
  let t_dfrom = t_rd - 0.5 * t16
  meas tran t_dv when v(div)=$&vhalf rise=1 td=$&t_dfrom
  let err = t_dv - t_rd
  if cycles > 0
    let shortfall = step - (err - err_last)
  end
  let err_last = err
  let cycles = cycles + 1
  let kind = 0
  if q_cyc > charge_edge
    let kind = 1
  end
  if q_cyc < -charge_edge
    let kind = -1
  end
  echo "dz_cycle $&cycles phase $&phase err $&err charge $&q_cyc"
  if abs(q_cyc) > 1e-9
    echo "dz_sweep: the charge of cycle $&cycles was not measured"
    let done = 1
  end
  if t_rd < edge
    echo "dz_sweep: no REFD edge in cycle $&cycles"
    let done = 1
  end
  if t_dv < t_dfrom
    echo "dz_sweep: no DIV edge in cycle $&cycles"
    let done = 1
  end

* The phases are taken in reverse, so that a cycle that ends one phase is
* not read again by the next.
  if phase eq 4
    if kind eq -1
      echo "dz_sweep: DND charge on the UP side at $&err"
      let done = 1
    end
    if kind eq 0
      if err > lo
        if err < hi
          let lo = err
        end
      end
    end
    if kind eq 1
      if err < hi
        let hi = err
        if err < lo
          let lo = dn_hi
        end
      end
    end
    let target = (lo + hi) / 2
    if hi - lo < fine
      let phase = 5
    end
  end
  if phase eq 3
    if kind eq -1
      echo "dz_sweep: DND charge inside the window at $&err"
      let done = 1
    end
    if kind eq 0
      let quiet_up = err
      let target = err + coarse
    end
    if kind eq 1
      let lo = quiet_up
      if err < quiet_up
        let lo = dn_hi
      end
      let hi = err
      let target = (lo + hi) / 2
      let phase = 4
      if hi - lo < fine
        let phase = 5
      end
    end
  end
  if phase eq 2
    if kind eq 1
      echo "dz_sweep: UP charge on the DND side at $&err"
      let done = 1
    end
    if kind eq -1
      if err > lo
        let lo = err
      end
      let target = (lo + hi) / 2
      if err > hi
        let target = err + coarse
        let phase = 1
      end
    end
    if kind eq 0
      if err > lo
        if err < hi
          let hi = err
        end
      end
      let target = (lo + hi) / 2
    end
    if phase eq 2
      if hi - lo < fine
        let dn_hi = hi
        let quiet_up = hi
        let target = hi + jump
        let phase = 3
      end
    end
  end
  if phase eq 1
    if kind eq 1
      echo "dz_sweep: UP charge on the DND side at $&err"
      let done = 1
    end
    if kind eq -1
      let lo = err
      let dn_seen = 1
      let target = err + coarse
      if quiet_seen eq 1
        if quiet_at > err
          let hi = quiet_at
          let target = (lo + hi) / 2
          let phase = 2
        end
      end
    end
    if kind eq 0
      let quiet_seen = 1
      let quiet_at = err
      if dn_seen eq 1
        if err > lo
          let hi = err
          let target = (lo + hi) / 2
          let phase = 2
        end
      else
        let out_steps = out_steps + 1
        let target = err - coarse
        if out_steps > outward
          echo "dz_sweep: no DND charge within $&outward outward steps"
          let done = 1
        end
      end
    end
  end

  if cycles > longest - 1
    echo "dz_sweep: no window found in $&longest cycles"
    let done = 1
  end
  if phase eq 5
    let t_end = edge + 0.9 * t16
    delete all
    stop when time > $&t_end
    resume
    let done = 1
  end
  if done eq 0
    let step = target - err + shortfall
    if step > widest
      let step = widest
    end
    if step < -widest
      let step = -widest
    end
    let edge = edge + t16 - step
    let period = t16 - step
    let width = period / 2 - 40p
    alter @vref[pulse] = [ 0 $&high $&edge 40p 40p $&width $&period ]
  end
end

echo "band_code = $&band"
echo "vctrl_v = $&vctrl"
echo "probe_f_ghz = $&f_probe"
* The plan: the sweep's first REFB edge, and the reference period of a cycle
* with no step, sixteen VCO periods.
echo "sweep_start $&first" > dz_plan.txt
echo "reference_period $&t16" >> dz_plan.txt
wrdata dz_wave.txt v(vdd) v(strb) v(vco_p)-v(vco_n) v(refp) v(div) v(upd) v(dnd) v(vco_n) v(vcod) v(xpfd.refd) i(vhelper)
.endc

.end
