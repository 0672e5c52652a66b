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

* The pair and its mirrors run all the time, and VS_P above VS_N sinks from
* the output. The pair's drains sit on diodes, so its headroom does not
* depend on VCTRL, and the output sees only one mirror device to each rail.
xbd   IB_GM    IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=8   l=0.5  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ 20 uA unit, low vdsat for tail headroom
xtl   common   IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=12  l=0.5  nf=4 ad=1.74  as=2.61  pd=13.16 ps=19.74  $ 1.5 units, 30 uA
xin1  drain_p  VS_P     common   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ 0.2 mS at 15 uA, 6 fF gate
xin2  drain_n  VS_N     common   VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ matches xin1
xlp   drain_p  drain_p  VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ low threshold keeps pair drains high
xln   drain_n  drain_n  VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xlp
xsrc  out      drain_n  VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ sources the VS_N current
xflp  sink_g   drain_p  VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=1    nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ turns the VS_P current down
xsnd  sink_g   sink_g   VSS      VSS  sky130_fd_pr__nfet_01v8      w=4   l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ diode of the turned current
xsnk  out      sink_g   VSS      VSS  sky130_fd_pr__nfet_01v8      w=4   l=1         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ sinks the VS_P current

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

* A unity-gain buffer holds the dump at VCTRL, so the output node swings
* little when it is steered back to the filter. An nfet pair covers the top
* of the VCTRL window and a pfet pair the bottom. Each pair drives the dump
* with both of its drain currents, so a pair that runs out of headroom adds
* no offset.
xfnt  follow_n IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=16  l=0.5  nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ two units, 40 uA
xfn1  fna      VCTRL    follow_n VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ input, VCTRL side
xfn2  fnb      dump     follow_n VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ feedback side
xfla  fna      fna      VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ low threshold for headroom at 1.4 V
xflb  fnb      fnb      VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ copy of xfla
xfsa  dump     fna      VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ sources the VCTRL side current
xfmb  fne      fnb      VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ turns the dump side current down
xfne  fne      fne      VSS      VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ diode of the turned current
xfkb  dump     fne      VSS      VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ sinks the dump side current

xpbn  pbias    IB_GM    VSS      VSS  sky130_fd_pr__nfet_01v8      w=8   l=0.5  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ one unit into the pfet bias
xpbd  pbias    pbias    VDD      VDD  sky130_fd_pr__pfet_01v8      w=16  l=0.5  nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ wide, low vdsat for tail headroom
xfpt  follow_p pbias    VDD      VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.5  nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ two units, 40 uA
xfp1  fpc      VCTRL    follow_p VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.5  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ input, VCTRL side
xfp2  fpd      dump     follow_p VDD  sky130_fd_pr__pfet_01v8_lvt  w=8   l=0.5  nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ feedback side
xflc  fpc      fpc      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ low threshold for headroom at 0.4 V
xfld  fpd      fpd      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ copy of xflc
xfkc  dump     fpc      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ sinks the VCTRL side current
xfmd  fpf      fpd      VSS      VSS  sky130_fd_pr__nfet_01v8_lvt  w=2   l=0.5       ad=0.58  as=0.58  pd=4.58  ps=4.58  $ turns the dump side current up
xfpf  fpf      fpf      VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ diode of the turned current
xfsd  dump     fpf      VDD      VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.5       ad=1.16  as=1.16  pd=8.58  ps=8.58  $ sources the dump side current

xfc   dump     VSS                    sky130_fd_pr__cap_mim_m3_1   w=8   l=8   $ 0.13 pF, dominant pole of the follower

.ends gm_pump
