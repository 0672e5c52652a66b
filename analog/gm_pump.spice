* ============================================================================
* gm_pump.spice  gated transconductor pump into the loop filter
* ============================================================================

.subckt gm_pump VS_P VS_N PUMP SSPD_EN IB_GM VCTRL VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

xeap  enable_n PUMP     VDD      VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NAND pull-up
xebp  enable_n SSPD_EN  VDD      VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NAND pull-up
xean  enable_n PUMP     enable_x VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stacked pull-down
xebn  enable_x SSPD_EN  VSS      VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ stacked pull-down
xeip  enable   enable_n VDD      VDD  sky130_fd_pr__pfet_01v8      w=4   l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58  $ drives switch gates
xein  enable   enable_n VSS      VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ drives switch gates

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------

* The pair and its mirror run all the time; VS_P above VS_N sinks from the
* output. The pump pulse only steers the output current between VCTRL and a
* dump held at VCTRL, so no bias node has to settle inside the pulse.
xbd   IB_GM    IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=8   l=0.5  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ 20 uA unit, low vdsat for tail headroom
xtl   common   IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=12  l=0.5  nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74  $ 1.5 units, 30 uA
xin1  out      VS_P     common   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ 0.2 mS at 15 uA, 6 fF gate
xin2  mirror   VS_N     common   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ matches xin1
xmd   mirror   mirror   VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ low threshold keeps xin2 drain near xin1
xmo   out      mirror   VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xmd

* ----------------------------------------------------------------------------
* Output steering
* ----------------------------------------------------------------------------

xonn  VCTRL    enable   out      VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ small, little injection
xonp  VCTRL    enable_n out      VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ equal to nfet, rail-to-rail VCTRL
xofn  dump     enable_n out      VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xonn
xofp  dump     enable   out      VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xonp

* ----------------------------------------------------------------------------
* Dump follower
* ----------------------------------------------------------------------------

* The dump tracks VCTRL, so the output node swings little when it is steered
* back to the filter.
xft   follow   IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=24  l=0.5  nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74  $ twice xtl, absorbs its full swing
xfa   fmirror  VCTRL    follow   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ input, VCTRL side
xfb   dump     dump     follow   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ feedback side
xfd   fmirror  fmirror  VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ follower mirror diode
xfo   dump     fmirror  VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ follower mirror output
xfc   dump     VSS                    sky130_fd_pr__cap_mim_m3_1   w=6   l=6  $ 70 fF holds dump through the switch edge

.ends gm_pump
