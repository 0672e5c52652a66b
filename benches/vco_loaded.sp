* ============================================================================
* vco_loaded.sp  VCO core and coil with the loads of its tank
* ============================================================================

* Included by the benches that measure the VCO alone. Loads run from VDD and
* the core from VDDC, so that a bench can read the core's own current.

.subckt vco_loaded VCTRL BAND0 BAND1 BAND2 BAND3 VCO_P VCO_N VDD VDDC VSS

* ----------------------------------------------------------------------------
* Core, coil and wire loads
* ----------------------------------------------------------------------------

xvco   vctrl  band0  band1  band2  band3  vco_p  vco_n  vddc  vss  vco_core
xcoil  vco_p  vco_n  0      coil
cwp    vco_p  0      6f
cwn    vco_n  0      6f

* ----------------------------------------------------------------------------
* Tank loads: sampler with its dummies, divider and output buffer
* ----------------------------------------------------------------------------

* The strobes are held with the main sampler holding and the dummies
* tracking, the load that the tank sees for all but one VCO period of each
* reference cycle.
vstrb   strb    0     0
vstrbb  strbb   vss   {vdd}
vstrbd  strbd   vss   {vdd}
xsspd   vco_p  vco_n  strb  strbb  strbd  vs_p  vs_n  vdd  0  sspd
xdivbuf vco_n  vcod   vdd   0      div_buf
xdiv16  vcod   div    vdd   0      div16
vtrim   trim_hi vss   {vdd}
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

.ends vco_loaded
