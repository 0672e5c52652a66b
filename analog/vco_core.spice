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

* Two LVT pfet segments, each with its channel AC-coupled from the tank, gate
* on VCTRL and well at VDD. The upper segment's channel sits about 0.2 V above
* the lower one's, which spreads the C-V step over the VCTRL window. The gate
* never rises above the well inside the window, so C-V falls monotonically.
xccp  VCO_P  var_p      sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6           $ channel carries about 0.55 of the tank swing
xccn  VCO_N  var_n      sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xmvp  var_p  VCTRL  var_p  VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9    $ LVT keeps inversion near 1.4 V when cold
xmvn  var_n  VCTRL  var_n  VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9

* The channel resistors sit on an n-well tied to VDD, because the channels
* swing above VDD and would stress the field oxide to substrate.
xrvp  var_p  bias_v VDD    sky130_fd_pr__res_high_po   w=0.35 l=10         $ 10 kOhm, channel settles in about 4 ns
xrvn  var_n  bias_v VDD    sky130_fd_pr__res_high_po   w=0.35 l=10

xcclp VCO_P  var_low_p  sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6           $ twin of the upper segment
xccln VCO_N  var_low_n  sky130_fd_pr__cap_mim_m3_1  w=10.6 l=10.6
xmvlp var_low_p VCTRL var_low_p VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8    as=7.25   pd=42.32  ps=52.9    $ carries K_vco at the bottom of the window
xmvln var_low_n VCTRL var_low_n VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8    as=7.25   pd=42.32  ps=52.9
xrvlp var_low_p bias_low VDD sky130_fd_pr__res_high_po w=0.35 l=10
xrvln var_low_n bias_low VDD sky130_fd_pr__res_high_po w=0.35 l=10

* ----------------------------------------------------------------------------
* Channel bias
* ----------------------------------------------------------------------------

* Each channel bias is an LVT source follower from a VDD divider, so that it
* follows the varactor threshold over the corners. The upper follower runs
* out of headroom at ss and 1.71 V and then sits about 0.1 V under VDD.
xrvt  VDD    bias_v VDD    sky130_fd_pr__res_high_po   w=0.35 l=27         $ 27 kOhm, 4 to 9 uA into the follower
xmvr  VSS    vref   bias_v VDD  sky130_fd_pr__pfet_01v8_lvt w=10   l=1          ad=2.9    as=2.9    pd=20.58  ps=20.58   $ near weak inversion, well at VDD like the varactor
xrvtl VDD    bias_low VDD  sky130_fd_pr__res_high_po   w=0.35 l=27
xmvrl VSS    vref_low bias_low VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1         ad=2.9    as=2.9    pd=20.58  ps=20.58
xrf1  VDD    vref   VSS    sky130_fd_pr__res_high_po   w=0.35 l=200        $ vref at 0.5 VDD
xrf2  vref   vref_low VSS  sky130_fd_pr__res_high_po   w=0.35 l=64         $ vref_low at 0.34 VDD
xrf3  vref_low VSS  VSS    sky130_fd_pr__res_high_po   w=0.35 l=136
xcvr  vref   VSS    sky130_fd_pr__cap_mim_m3_1  w=20   l=20                $ filters the divider noise
xcvl  vref_low VSS  sky130_fd_pr__cap_mim_m3_1  w=20   l=20

* With VCTRL near 0 V the upper channel would put 2.25 V across the varactor
* oxide. This pfet, gated by VCTRL, then takes the follower's current and
* holds bias_v about 1.4 V above VCTRL. It is off inside the window, and
* VCTRL meets only its gate, so it draws no current from the loop filter.
xmvl  VSS    VCTRL  bias_v VDD  sky130_fd_pr__pfet_01v8     w=12   l=1          ad=3.48   as=3.48   pd=24.58  ps=24.58   $ strong inversion, so the limit hardly moves with temperature

* ----------------------------------------------------------------------------
* Band capacitors
* ----------------------------------------------------------------------------
xbank BAND0  BAND1  BAND2  BAND3  VCO_P  VCO_N  VDD  VSS  cap_bank

.ends vco_core
