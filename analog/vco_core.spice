* ============================================================================
* vco_core.spice  current-reuse LC VCO core
* ============================================================================

.subckt vco_core VCTRL BAND0 BAND1 BAND2 BAND3 VCO_P VCO_N VDD VSS

* ----------------------------------------------------------------------------
* Cross-coupled stack
* ----------------------------------------------------------------------------
xmp   VCO_P  VCO_N  VDD    VDD  sky130_fd_pr__pfet_01v8     w=240  l=0.15 nf=48 ad=34.8   as=36.25  pd=253.9  ps=264.5   $ Vsg near VDD/2 at 2.5 mA
xmn   VCO_N  VCO_P  tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22   $ LVT for headroom over the tail

* Leave the tail resistor unbypassed: it carries the full dynamic current
* and holds the core in current-limited operation, so both half-periods
* swing equally.
xrs1  tail   VSS    VSS    sky130_fd_pr__res_high_po   w=5.73 l=2          $ two in parallel, 93 Ohm
xrs2  tail   VSS    VSS    sky130_fd_pr__res_high_po   w=5.73 l=2

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
xcf1  VCO_P  VCO_N  sky130_fd_pr__cap_mim_m3_1  w=12.8 l=12.8              $ sets the band centre
xcf2  VCO_N  VCO_P  sky130_fd_pr__cap_mim_m3_1  w=12.8 l=12.8              $ reversed twin for symmetry

* ----------------------------------------------------------------------------
* Fine tuning varactors
* ----------------------------------------------------------------------------
* The varactor channel is AC-coupled from the tank and biased at VDD, with
* the gate on VCTRL and the well at VDD. The gate never rises above the
* well, so the pfet stays out of accumulation and C-V falls monotonically
* as VCTRL rises.
xccp  VCO_P  varp   sky130_fd_pr__cap_mim_m3_1  w=17.5 l=17.5              $ coupling, twice the varactor
xccn  VCO_N  varn   sky130_fd_pr__cap_mim_m3_1  w=17.5 l=17.5
xmvp  varp   VCTRL  varp   VDD  sky130_fd_pr__pfet_01v8     w=60   l=0.5  nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06   $ sets K_vco
xmvn  varn   VCTRL  varn   VDD  sky130_fd_pr__pfet_01v8     w=60   l=0.5  nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06
xrvp  varp   VDD    VSS    sky130_fd_pr__res_high_po   w=0.35 l=20         $ 20 kOhm, far above the varactor reactance
xrvn  varn   VDD    VSS    sky130_fd_pr__res_high_po   w=0.35 l=20

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------
xbank BAND0  BAND1  BAND2  BAND3  VCO_P  VCO_N  VDD  VSS  cap_bank

.ends vco_core
