* ============================================================================
* vco_core.spice  current-reuse LC VCO core
* ============================================================================

.subckt vco_core VCTRL BAND0 BAND1 BAND2 BAND3 VCO_P VCO_N VDD VSS

* ----------------------------------------------------------------------------
* Cross-coupled stack
* ----------------------------------------------------------------------------

* The nfet gate is AC-coupled from VCO_P and biased from the replica below.
* With both gates tied to the tank, the pfet and LVT thresholds stacked up to
* 1.57 V at ss, 1.71 V, -40 C and the core did not start.
xmp   VCO_P  VCO_N  VDD    VDD  sky130_fd_pr__pfet_01v8     w=360  l=0.15 nf=72 ad=52.2   as=53.65  pd=380.88 ps=391.46  $ Vsg near 1 V at 2 mA, ss and cold
xmn   VCO_N  gate_n tail   VSS  sky130_fd_pr__nfet_01v8_lvt w=80   l=0.15 nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22   $ sixteen times the replica
xcg   VCO_P  gate_n sky130_fd_pr__cap_mim_m3_1  w=24   l=24                $ about 10 times the nfet gate
xrg   gate_n bias_n VSS    sky130_fd_pr__res_high_po   w=0.35 l=5          $ 5 kOhm, gate bias settles in about 10 ns

* Leave the tail resistor unbypassed: it carries the full dynamic current
* and holds the core in current-limited operation, so both half-periods
* swing equally.
xrs   tail   VSS    VSS    sky130_fd_pr__res_high_po   w=12   l=2          $ about 3 mA at tt with the replica

* ----------------------------------------------------------------------------
* Tail bias replica
* ----------------------------------------------------------------------------
xmb   bias_n bias_n tail_b VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15       ad=1.45   as=1.45   pd=10.58  ps=10.58   $ one finger of xmn
xrtb  tail_b VSS    VSS    sky130_fd_pr__res_high_po   w=6    l=16         $ 16 times the tail resistor
xrb   VDD    bias_n VSS    sky130_fd_pr__res_high_po   w=1    l=6          $ sets the replica current, 0.8 V swing at slow

* ----------------------------------------------------------------------------
* Fixed tank capacitance
* ----------------------------------------------------------------------------
xcf1  VCO_P  VCO_N  sky130_fd_pr__cap_mim_m3_1  w=12.3 l=12.3              $ sets the band centre
xcf2  VCO_N  VCO_P  sky130_fd_pr__cap_mim_m3_1  w=12.3 l=12.3              $ reversed twin for symmetry

* ----------------------------------------------------------------------------
* Fine tuning varactors
* ----------------------------------------------------------------------------

* The varactor channel is AC-coupled from the tank and biased at 0.91 VDD,
* with the gate on VCTRL and the well at VDD. The gate never rises above the
* well, so the pfet stays out of accumulation and C-V falls monotonically
* as VCTRL rises. With the channel at VDD the gate oxide saw 2.11 V at fast.
xccp  VCO_P  var_p  sky130_fd_pr__cap_mim_m3_1  w=19   l=19                $ coupling, about twice the varactor
xccn  VCO_N  var_n  sky130_fd_pr__cap_mim_m3_1  w=19   l=19
xmvp  var_p  VCTRL  var_p  VDD  sky130_fd_pr__pfet_01v8     w=72   l=0.5  nf=12 ad=10.44  as=12.18  pd=75.48  ps=88.06   $ sets K_vco
xmvn  var_n  VCTRL  var_n  VDD  sky130_fd_pr__pfet_01v8     w=72   l=0.5  nf=12 ad=10.44  as=12.18  pd=75.48  ps=88.06

* These resistors sit on an n-well tied to VDD, because the channel nodes
* swing above VDD at fast and would stress the field oxide to substrate.
xrvp  var_p  bias_v VDD    sky130_fd_pr__res_high_po   w=0.35 l=5          $ 5 kOhm, well above the varactor reactance
xrvn  var_n  bias_v VDD    sky130_fd_pr__res_high_po   w=0.35 l=5
xrv1  VDD    bias_v VDD    sky130_fd_pr__res_high_po   w=0.35 l=10         $ divider to 0.91 VDD
xrv2  bias_v VSS    VDD    sky130_fd_pr__res_high_po   w=0.35 l=100

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------
xbank BAND0  BAND1  BAND2  BAND3  VCO_P  VCO_N  VDD  VSS  cap_bank

.ends vco_core
