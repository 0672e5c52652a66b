* ============================================================================
* offset_duty.sp  REF_IN-to-hold delay against the reference duty
* ============================================================================

.param level_40 = {0.4*vdd}
.param level_50 = {0.5*vdd}
.param level_60 = {0.6*vdd}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}

* ----------------------------------------------------------------------------
* References at 40, 50 and 60 % duty, 200 MHz through 50 ohm
* ----------------------------------------------------------------------------

* Each reference starts at level_D and falls at once, as in the offset
* bench. ref_buf is AC coupled with a time constant near 80 ns, so the
* starting level sets where its input settles. The control section moves
* each level until the first stage's output and input have equal means.
vref_40 src_40   idle_40  pulse(0 {vdd} 0.6n 100p 100p 1.9n 5n)
vidle40 idle_40  0        pwl(0 {level_40} 50p 0)
rref_40 src_40   ref_40   50
vref_50 src_50   idle_50  pulse(0 {vdd} 0.6n 100p 100p 2.4n 5n)
vidle50 idle_50  0        pwl(0 {level_50} 50p 0)
rref_50 src_50   ref_50   50
vref_60 src_60   idle_60  pulse(0 {vdd} 0.6n 100p 100p 2.9n 5n)
vidle60 idle_60  0        pwl(0 {level_60} 50p 0)
rref_60 src_60   ref_60   50

* ----------------------------------------------------------------------------
* Reference buffer, one a duty
* ----------------------------------------------------------------------------

* The pulser fires on REFB's rising edge alone, so the duty moves the hold
* instant as it moves that edge (within 0.2 ps at tt with the pulsers in
* place). Each REFB carries the pulser's input inverter, and a capacitor
* stands for the wire and ref_div2's clock pin.
xbuf_40 ref_40   refb_40  vdd 0 ref_buf
xbuf_50 ref_50   refb_50  vdd 0 ref_buf
xbuf_60 ref_60   refb_60  vdd 0 ref_buf

xip_40  rn_40    refb_40  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xin_40  rn_40    refb_40  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip_50  rn_50    refb_50  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xin_50  rn_50    refb_50  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip_60  rn_60    refb_60  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xin_60  rn_60    refb_60  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

crefb40 refb_40  0        10f
crefb50 refb_50  0        10f
crefb60 refb_60  0        10f
crn_40  rn_40    0        2f
crn_50  rn_50    0        2f
crn_60  rn_60    0        2f

.option method=trap

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Two runs: settle the coupling, then read the third rising edge
* ----------------------------------------------------------------------------

* At the steady state the input of ref_buf's first stage has the same mean
* as its output, since the feedback resistor carries no mean current. The
* first run reads the difference over the second reference cycle, and each
* starting level is moved by it. Only about 0.95 of a step in REF_IN
* reaches that input, so the second run still starts 5 % of the difference
* away (duty_gap, 9 mV at 40 % and tt). At tt the first run's 170 and 120 mV
* moved the edge by 7.2 and 12.6 ps at 40 and 60 %.
tran 2p 11n 0 6p
let vhalf = v(vdd)[0] / 2
set vhalf = "$&vhalf"
foreach duty 40 50 60
  let gap = v(xbuf_{$duty}.first) - v(xbuf_{$duty}.in)
  meas tran mean_gap avg gap from=5.6n to=10.6n
  let level = {$duty}/100*vhalf*2 - mean_gap
  alterparam level_{$duty} = $&level
end
reset
tran 2p 11n 0 6p
foreach duty 40 50 60
  let gap = v(xbuf_{$duty}.first) - v(xbuf_{$duty}.in)
  meas tran mean_gap avg gap from=5.6n to=10.6n
  meas tran t_in when v(ref_{$duty})=$vhalf rise=1 td=10.4n
  meas tran t_out when v(refb_{$duty})=$vhalf rise=1 td=10.4n
  let delay_{$duty} = (t_out - t_in)*1e12
  let gap_{$duty} = mean_gap*1e3
end
let shift_40 = delay_40 - delay_50
let shift_60 = delay_60 - delay_50
echo "duty_gap_40_mv = $&gap_40"
echo "duty_gap_50_mv = $&gap_50"
echo "duty_gap_60_mv = $&gap_60"
echo "duty_shift_40_ps = $&shift_40"
echo "duty_shift_60_ps = $&shift_60"
.endc
