* ============================================================================
* bias.spice  beta-multiplier bias, current mirrors and mid-rail reference
* ============================================================================

.subckt bias IB_GM IB_CP IB_CMP VMID VDD VSS

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* pfet mirror
xp1  pgate  pgate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ low Vsg for 1.71 V headroom
xp2  ngate  pgate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches xp1

* nfet pair, ratio 4
xn1  ngate  ngate  VSS   VSS  sky130_fd_pr__nfet_01v8 w=4  l=1      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ unit device
xn2  pgate  ngate  nsrc  VSS  sky130_fd_pr__nfet_01v8 w=4  l=1 m=4  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ four units of xn1

* source degeneration
xrs  nsrc   VSS    VSS        sky130_fd_pr__res_high_po w=1 l=12.6                                    $ sets 20 uA at tt

* mirror gate bypass
xcg  pgate  VDD                sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                   $ 0.8 pF filters gate noise

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The weak pull-up conducts at all times. It holds the kick device on until
* ngate rises, so the zero-current state cannot persist.
xs1  kick   VSS    VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xs2  kick   ngate  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58 ps=2.58 $ overpowers xs1 once running
xs3  pgate  kick   VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small kick into the mirror

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

xo1  IB_GM  pgate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 copy of xp1
xo2  IB_CP  pgate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 copy of xp1
xo3  IB_CMP pgate  VDD   VDD  sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 copy of xp1

* ----------------------------------------------------------------------------
* Mid-rail divider
* ----------------------------------------------------------------------------

* Split each half into two segments so that layout can interleave them. The
* duty detector compares against this node, so its ratio sets the trim
* accuracy directly.
xrt1 VDD    tap_hi VSS        sky130_fd_pr__res_high_po w=2 l=60                                     $ wide for 0.2 % ratio match
xrt2 tap_hi VMID   VSS        sky130_fd_pr__res_high_po w=2 l=60                                     $ wide for 0.2 % ratio match
xrb1 VMID   tap_lo VSS        sky130_fd_pr__res_high_po w=2 l=60                                     $ wide for 0.2 % ratio match
xrb2 tap_lo VSS    VSS        sky130_fd_pr__res_high_po w=2 l=60                                     $ wide for 0.2 % ratio match

* supply-tracking decoupling
xcmh VDD    VMID               sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                   $ equal halves keep VMID at VDD/2
xcml VMID   VSS                sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                   $ equal halves keep VMID at VDD/2

.ends bias
