* ============================================================================
* offset_vco.sp  VCO core driving the offset bench's tank source
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and band bits
* ----------------------------------------------------------------------------

vdd    vdd    0      {vdd}
vddc   vddc   0      {vdd}
vvss   vss    0      0

vb0    b0     0      {vdd*(band-2*floor(band/2))}
vb1    b1     0      {vdd*(floor(band/2)-2*floor(band/4))}
vb2    b2     0      {vdd*(floor(band/4)-2*floor(band/8))}
vb3    b3     0      {vdd*floor(band/8)}
rb0    b0     band0  1k
rb1    b1     band1  1k
rb2    b2     band2  1k
rb3    b3     band3  1k

* ----------------------------------------------------------------------------
* VCTRL steps
* ----------------------------------------------------------------------------

* VCTRL takes the three points of the offset search in its order, each step
* reached by a 0.2 ns ramp. The first step is longer because the start-up
* settles in it.
vctrl  vctrl  0      pwl(0 {point0} {step1} {point0} {step1+0.2n} {point1}
+                        {step2} {point1} {step2+0.2n} {point2})

* ----------------------------------------------------------------------------
* Core, coil and tank loads
* ----------------------------------------------------------------------------

.include vco_loaded.sp
xvl    vctrl  band0  band1  band2  band3  vco_p  vco_n  vdd  vddc  vss  vco_loaded

* The tank starts at the means that it settles to (kick_p, and kick_n less
* 0.1 V as the kick), because the nfet gate's coupling from VCO_P settles
* with a time constant near 12 ns. Started at mid-rail, the tank read its
* amplitude 4.7 % high and its means 20 mV low 5 ns later at slow.
.ic v(vco_p)={kick_p} v(vco_n)={kick_n-0.1}

.option method=trap
