* ============================================================================
* outbuf_top.sp  output buffer and duty detector on a tank source
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vcm_p   vcm_p    0        {vcm_p}
vcm_n   vcm_n    0        {vcm_n}
xbias   ib_gm    ib_cp    ib_cmp   vmid   vdd  0  bias

* The pump mirrors are not in this bench. Their receivers are replaced by a
* source near a diode's gate voltage so that the unused bias outputs stay
* out of triode.
vrecv   ib_rx    0        0.6
rgm     ib_gm    ib_rx    1k
rcp     ib_cp    ib_rx    1k

* ----------------------------------------------------------------------------
* Tank source
* ----------------------------------------------------------------------------

* Each tank node is a Norton model of its half of the tank, resonant at fvco
* with Q = 10, driven at the peak swing and mean that the VCO run of the same
* sample measured on that side.
itank_p vcm_p    vco_p    sin(0  {swing_p/200} {fvco})
itank_n vcm_n    vco_n    sin(0 {-swing_n/200} {fvco})

* From tstop on, a whole number of VCO periods, these cancel the drive and
* the tank rings down as when the VCO stops.
istop_p vcm_p    vco_p    sin(0 {-swing_p/200} {fvco} {tstop})
istop_n vcm_n    vco_n    sin(0  {swing_n/200} {fvco} {tstop})
ltank_p vco_p    vcm_p    1n
ltank_n vco_n    vcm_n    1n
ctank_p vco_p    0        2.47p
ctank_n vco_n    0        2.47p
rtank_p vco_p    vcm_p    200
rtank_n vco_n    vcm_n    200

* ----------------------------------------------------------------------------
* Other tank loads
* ----------------------------------------------------------------------------

* Sampler held with its dummies tracking, as for all but one VCO period of
* each reference cycle.
vstrb   strb     0        0
vstrbb  strbb    0        {vdd}
vstrbd  strbd    0        {vdd}
xsspd   vco_p    vco_n    strb     strbb    strbd  vs_p  vs_n  vdd  0  sspd
cvs_p   vs_p     0        1f
cvs_n   vs_n     0        1f

xdivbuf vco_n    vcod     vdd      0        div_buf
cvcod   vcod     0        8f

cw_vco_p vco_p   0        6f
cw_vco_n vco_n   0        6f

* ----------------------------------------------------------------------------
* Logic drive, 1 kOhm sources
* ----------------------------------------------------------------------------

vt0     t0       0        {vdd*bit0}
vt1     t1       0        {vdd*bit1}
vt2     t2       0        {vdd*bit2}
vt3     t3       0        {vdd*bit3}
vt4     t4       0        {vdd*bit4}
vt5     t5       0        {vdd*bit5}
rt0     t0       trim0    1k
rt1     t1       trim1    1k
rt2     t2       trim2    1k
rt3     t3       trim3    1k
rt4     t4       trim4    1k
rt5     t5       trim5    1k

vchop   c0       0        {vdd*chop}
rchop   c0       chop     1k

* Low through the first tclk so that the latch is reset and the preamplifier
* settled before the comparator evaluates.
vclk    clk_src  0        pulse(0 {vdd} {tclk} 50p 50p 4.95n 10n)
rclk    clk_src  clk_logic 200

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xbuf    vco_p    trim0 trim1 trim2 trim3 trim4 trim5 clk_out vdd 0  out_buf
xdet    clk_out  chop  clk_logic ib_cmp vmid duty_cmp vdd 0        duty_det

cload   clk_out  0        50f
cw_clk  clk_out  0        5f
cw_cmp  duty_cmp 0        20f
cw_clkl clk_logic 0       30f
cw_ibc  ib_cmp   0        10f
cw_vmid vmid     0        15f

* ----------------------------------------------------------------------------
* Initial state
* ----------------------------------------------------------------------------

* The averaging nodes start at the mean of CLK_OUT found by the duty run, and
* the set-reset latch in its previous decision. The buffer's swing detector
* starts above its copy at the mean, as after a long run of the VCO, so that
* the short runs do not begin with the loop parked.
.ic v(xdet.ripple)={vavg} v(xdet.average)={vavg}
+   v(xdet.above)={vdd*above} v(xdet.below)={vdd*(1-above)}
+   v(xbuf.peak)={vdd/2}
