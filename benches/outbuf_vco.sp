* ============================================================================
* outbuf_vco.sp  loaded VCO core that sets the outbuf drive
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, control and band bits
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vddc    vddc     0        {vdd}
vctl    vctrl    0        {vctrl}

vb0     b0       0        {vdd*band0}
vb1     b1       0        {vdd*band1}
vb2     b2       0        {vdd*band2}
vb3     b3       0        {vdd*band3}
rb0     b0       band0    1k
rb1     b1       band1    1k
rb2     b2       band2    1k
rb3     b3       band3    1k

* ----------------------------------------------------------------------------
* Core, coil and tank loads
* ----------------------------------------------------------------------------

xvco    vctrl band0 band1 band2 band3 vco_p vco_n vdd vddc 0 vco_loaded

* The kick is centred on each side's mean while the tank swings, not on its
* still operating point, which sits about 0.14 V lower. A kick about the
* still point steps the AC-coupled gate, varactor and bank nodes by tens of
* mV as the tank's mean rises, and the swing then crept by 1.8 % over 40 ns.
.ic v(vco_p)={start_p} v(vco_n)={start_n}
