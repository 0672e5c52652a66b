* ============================================================================
* gm_pump.spice  gated transconductor pump into the loop filter
* ============================================================================

.subckt gm_pump VS_P VS_N PUMP SSPD_EN IB_GM VCTRL VDD VSS

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* enable_n passes through an always-on transmission gate that stands in
* for the inverter of enable, so the two cross within a few ps. With
* enable one inverter late, the nfet switches broke before make and the
* pfet switches made before break, and the charge per volt fell by 10 %
* from VCTRL 0.4 to 1.4 V.
xeap  pump_n     PUMP       VDD        VDD        sky130_fd_pr__pfet_01v8      w=4     l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NAND pull-up, sharp edge into both paths
xebp  pump_n     SSPD_EN    VDD        VDD        sky130_fd_pr__pfet_01v8      w=4     l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ NAND pull-up
xean  pump_n     PUMP       enable_x   VSS        sky130_fd_pr__nfet_01v8      w=4     l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ stacked pull-down
xebn  enable_x   SSPD_EN    VSS        VSS        sky130_fd_pr__nfet_01v8      w=4     l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ stacked pull-down
xeip  enable     pump_n     VDD        VDD        sky130_fd_pr__pfet_01v8      w=4     l=0.15       ad=1.16  as=1.16  pd=8.58  ps=8.58   $ drives switch gates
xein  enable     pump_n     VSS        VSS        sky130_fd_pr__nfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives switch gates
xetn  enable_n   VDD        pump_n     VSS        sky130_fd_pr__nfet_01v8      w=0.7   l=0.15       ad=0.203 as=0.203 pd=1.98  ps=1.98   $ delay matched to xeip and xein
xetp  enable_n   VSS        pump_n     VDD        sky130_fd_pr__pfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ wide, weak pfet at ss and -40 C

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------

* Each input has its own tail, and xrd between the sources sets the gain
* near 2/R, so it follows the loop filter's R over the resistor corners.
* The pair runs all the time, and VS_P above VS_N sinks from the output.
xbd   IB_GM      IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=8     l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ 20 uA unit, low vdsat for tail headroom
xtp   source_p   IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=24    l=0.5  nf=6  ad=3.48  as=4.64  pd=25.74 ps=34.32  $ three units, 60 uA
xtn   source_n   IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=24    l=0.5  nf=6  ad=3.48  as=4.64  pd=25.74 ps=34.32  $ three units, 60 uA
xin1  drain_p    VS_P       source_p   VSS        sky130_fd_pr__nfet_01v8_lvt  w=2.5   l=0.4        ad=0.725 as=0.725 pd=5.58  ps=5.58   $ 6 fF gate, copied by the sampler's dummies
xin2  drain_n    VS_N       source_n   VSS        sky130_fd_pr__nfet_01v8_lvt  w=2.5   l=0.4        ad=0.725 as=0.725 pd=5.58  ps=5.58   $ matches xin1
xrd   source_p   source_n   VSS                   sky130_fd_pr__res_high_po    w=1     l=100                                             $ 33 kOhm, 4.5 MHz at tt with the pull, lag and memory

* ----------------------------------------------------------------------------
* Fold
* ----------------------------------------------------------------------------

* The pair's drains fold into pfet sources of six units, twice the tail,
* so each leg carries 120 uA less the pair's current and the output spans
* +-120 uA. The legs grew from +-80 uA for the charge limit at fast, where
* the gated window is shortest. Legs of +-160 uA put the static phase error
* at slow past 10 ps at the source resistor that the margin there needs.
* The folding cascodes hold the drains near VDD - 0.3 V whatever
* VCTRL is, and the output's pfet can be a standard-threshold device.
xfgn  fold_bias  IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=8     l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ one unit into the fold bias
xfgd  fold_bias  fold_bias  VDD        VDD        sky130_fd_pr__pfet_01v8      w=8     l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ unit diode of the fold sources
xfsp  drain_p    fold_bias  VDD        VDD        sky130_fd_pr__pfet_01v8      w=48    l=1    nf=12 ad=6.96  as=8.12  pd=51.48 ps=60.06  $ six units, 120 uA
xfsn  drain_n    fold_bias  VDD        VDD        sky130_fd_pr__pfet_01v8      w=48    l=1    nf=12 ad=6.96  as=8.12  pd=51.48 ps=60.06  $ six units, 120 uA

* cascode bias, VDD less 0.3 V across xfcr less one cascode Vsg
xfcn  fold_gate  IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=8     l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ one unit
xfcr  VDD        fold_top   VSS                   sky130_fd_pr__res_high_po    w=1     l=45                                              $ 15 kOhm, sets the fold sources' Vsd
xfcd  fold_gate  fold_gate  fold_top   VDD        sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ a third of xfcp at a third of its current
xfcp  leg_p      fold_gate  drain_p    VDD        sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.5  nf=6  ad=3.48  as=4.64  pd=25.74 ps=34.32  $ low threshold leaves the leg diode room
xfcq  leg_n      fold_gate  drain_n    VDD        sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.5  nf=6  ad=3.48  as=4.64  pd=25.74 ps=34.32  $ matches xfcp

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

* The n leg is sunk from the output through a cascoded mirror, whose
* mirror devices sit at about 0.2 V so that VCTRL can fall to 0.4 V. The
* p leg is turned up and sourced by a standard pfet, which holds its
* current far better near the top of the window than a low-threshold one.
* xpds drops the turn diode's drain to about VDD - 0.9 V, the output's
* drain at mid-window, so that the source current errs equally at the ends.
xcbs  cascode_n  fold_bias  VDD        VDD        sky130_fd_pr__pfet_01v8      w=8     l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ one unit into the cascode bias
xcbn  cascode_n  cascode_n  VSS        VSS        sky130_fd_pr__nfet_01v8      w=1     l=1          ad=0.29  as=0.29  pd=2.58  ps=2.58   $ narrow, one Vds above the cascodes' Vgs
xdn   tap_n      leg_n      VSS        VSS        sky130_fd_pr__nfet_01v8      w=12    l=1    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ n leg diode, 60 uA
xdnc  leg_n      cascode_n  tap_n      VSS        sky130_fd_pr__nfet_01v8      w=12    l=0.5  nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ cascode, matches xsnkc
xsnk  sink_tap   leg_n      VSS        VSS        sky130_fd_pr__nfet_01v8      w=12    l=1    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ copy of xdn, sinks the n leg
xsnkc out        cascode_n  sink_tap   VSS        sky130_fd_pr__nfet_01v8      w=12    l=0.5  nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ cascode, output resistance at the low end
xdp   tap_p      leg_p      VSS        VSS        sky130_fd_pr__nfet_01v8      w=12    l=1    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ p leg diode, 60 uA
xdpc  leg_p      cascode_n  tap_p      VSS        sky130_fd_pr__nfet_01v8      w=12    l=0.5  nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ cascode, matches xtrnc
xtrn  turn_tap   leg_p      VSS        VSS        sky130_fd_pr__nfet_01v8      w=12    l=1    nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ copy of xdp, turns the p leg up
xtrnc turn       cascode_n  turn_tap   VSS        sky130_fd_pr__nfet_01v8      w=12    l=0.5  nf=3  ad=2.32  as=2.32  pd=17.16 ps=17.16  $ cascode
xpd   turn_shift turn       VDD        VDD        sky130_fd_pr__pfet_01v8      w=48    l=1    nf=12 ad=6.96  as=8.12  pd=51.48 ps=60.06  $ turn diode, W/L 48 for a low vdsat
xpds  turn_shift turn       VSS                   sky130_fd_pr__res_high_po    w=1     l=16.7                                            $ 5.6 kOhm, 0.3 V at 54 uA
xsrc  out        turn       VDD        VDD        sky130_fd_pr__pfet_01v8      w=48    l=1    nf=12 ad=6.96  as=8.12  pd=51.48 ps=60.06  $ copy of xpd, sources the p leg

* ----------------------------------------------------------------------------
* Output steering
* ----------------------------------------------------------------------------

xonn  VCTRL      enable     out        VSS        sky130_fd_pr__nfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ small, little injection
xonp  VCTRL      enable_n   out        VDD        sky130_fd_pr__pfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ equal to nfet, rail-to-rail VCTRL
xofn  dump       enable_n   out        VSS        sky130_fd_pr__nfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ copy of xonn
xofp  dump       enable     out        VDD        sky130_fd_pr__pfet_01v8      w=2     l=0.15       ad=0.58  as=0.58  pd=4.58  ps=4.58   $ copy of xonp

* ----------------------------------------------------------------------------
* Dump follower
* ----------------------------------------------------------------------------

* A unity-gain buffer holds the dump at VCTRL, so the output node swings
* little when it is steered back to the filter. An nfet pair covers the top
* of the VCTRL window and a pfet pair the bottom. Each pair drives the dump
* with both of its drain currents, doubled, so a pair that runs out of
* headroom adds no offset. The output node carries the dump's error into
* VCTRL on every pulse, so the dump's resistance shows as charge per volt;
* it is held near 1 to 2 kOhm over the window.
xfnt  follow_n   IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=32    l=0.5  nf=8  ad=4.64  as=5.8   pd=34.32 ps=42.9   $ four units, 80 uA
xfn1  fna        VCTRL      follow_n   VSS        sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.5  nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74  $ input, VCTRL side, wide for gm
xfn2  fnb        dump       follow_n   VSS        sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.5  nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74  $ feedback side
xfla  fna        fna        VDD        VDD        sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16  $ low threshold for headroom at 1.4 V
xflb  fnb        fnb        VDD        VDD        sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16  $ copy of xfla
xfsa  dump       fna        VDD        VDD        sky130_fd_pr__pfet_01v8_lvt  w=32    l=1    nf=4  ad=4.64  as=6.96  pd=33.16 ps=49.74  $ sources twice the VCTRL side current
xfmb  fne        fnb        VDD        VDD        sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16  $ turns the dump side current down
xfne  fne        fne        VSS        VSS        sky130_fd_pr__nfet_01v8      w=8     l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ diode of the turned current
xfkb  dump       fne        VSS        VSS        sky130_fd_pr__nfet_01v8      w=16    l=1    nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74  $ sinks twice the dump side current

xpbn  pbias      IB_GM      VSS        VSS        sky130_fd_pr__nfet_01v8      w=8     l=0.5  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ one unit into the pfet bias
xpbd  pbias      pbias      VDD        VDD        sky130_fd_pr__pfet_01v8      w=16    l=0.5  nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74  $ wide, low vdsat for tail headroom
xfpt  follow_p   pbias      VDD        VDD        sky130_fd_pr__pfet_01v8      w=64    l=0.5  nf=16 ad=9.28  as=10.44 pd=68.64 ps=77.22  $ four units, 80 uA
xfp1  fpc        VCTRL      follow_p   VDD        sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5  nf=8  ad=4.64  as=5.8   pd=34.32 ps=42.9   $ input, VCTRL side, wide for gm
xfp2  fpd        dump       follow_p   VDD        sky130_fd_pr__pfet_01v8_lvt  w=32    l=0.5  nf=8  ad=4.64  as=5.8   pd=34.32 ps=42.9   $ feedback side
xflc  fpc        fpc        VSS        VSS        sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ low threshold for headroom at 0.4 V
xfld  fpd        fpd        VSS        VSS        sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xflc
xfkc  dump       fpc        VSS        VSS        sky130_fd_pr__nfet_01v8_lvt  w=16    l=1    nf=4  ad=2.32  as=3.48  pd=17.16 ps=25.74  $ sinks twice the VCTRL side current
xfmd  fpf        fpd        VSS        VSS        sky130_fd_pr__nfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  $ turns the dump side current up
xfpf  fpf        fpf        VDD        VDD        sky130_fd_pr__pfet_01v8_lvt  w=16    l=1    nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16  $ diode of the turned current
xfsd  dump       fpf        VDD        VDD        sky130_fd_pr__pfet_01v8_lvt  w=32    l=1    nf=4  ad=4.64  as=6.96  pd=33.16 ps=49.74  $ sources twice the dump side current

xfc   dump       VSS                              sky130_fd_pr__cap_mim_m3_1   w=14    l=14                                              $ 0.4 pF, dominant pole of the follower

.ends gm_pump
