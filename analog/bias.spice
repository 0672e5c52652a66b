* ============================================================================
* bias.spice  beta-multiplier bias, CTAT branch and mid-rail divider
* ============================================================================

.subckt bias IB_GM IB_CP IB_CMP VMID VDD VSS

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------

* pfet mirror, 1 uA a unit
xpa   casc_g  ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=4 nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74 $ four units into the unit nfet
xpb   ptat_g  ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=4 nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74 $ four units, mirror diode

* nfet pair, ratio 8
xna   nbias   nbias   VSS     VSS  sky130_fd_pr__nfet_01v8     w=40   l=1 nf=4  ad=5.8    as=8.7    pd=41.16 ps=61.74 $ W/L 40 holds 4 uA in weak inversion
xnb   drain_b nbias   node_r  VSS  sky130_fd_pr__nfet_01v8     w=40   l=1 nf=4  ad=5.8    as=8.7    pd=41.16 ps=61.74 m=8 $ eight units of xna

* The cascodes hold the drain of xnb at that of xna. Without them the drains
* sit 0.5 V apart, and drain-induced barrier lowering moves R1's voltage by
* 1.8 % between 1.71 and 1.89 V.
xca   casc_g  casc_g  nbias   VSS  sky130_fd_pr__nfet_01v8_lvt w=40   l=1 nf=4  ad=5.8    as=8.7    pd=41.16 ps=61.74 $ diode sets the cascode gate
xcb   ptat_g  casc_g  drain_b VSS  sky130_fd_pr__nfet_01v8_lvt w=40   l=1 nf=4  ad=5.8    as=8.7    pd=41.16 ps=61.74 $ matches xca

* R1 is n-diffusion, which moves by 10 % between the resistor corners against
* about 14 % for res_high_po. It is drawn 4 um wide because its width, and so
* its value, also follows the active-area corner of ss and ff.
xr1   node_r  VSS     VSS          sky130_fd_pr__res_generic_nd w=4 l=580                                        $ 17.3 kOhm, 4 uA at tt

* ----------------------------------------------------------------------------
* CTAT branch
* ----------------------------------------------------------------------------

xpq   emit_a  ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=16   l=4 nf=4  ad=2.32   as=3.48   pd=17.16 ps=25.74 $ four units into Q1
xq1   VSS     VSS     emit_a       sky130_fd_pr__pnp_05v5_W0p68L0p68                                             $ 4 uA keeps clear of high injection

* The follower holds Veb of Q1 across R2. R2 is poly so that it stays small,
* and 1 um wide so that its value barely follows the poly corner.
xpc   ctat_f  ctat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=32   l=4 nf=8  ad=4.64   as=5.8    pd=34.32 ps=42.9  $ eight units into R2
xr2   ctat_f  VSS     VSS          sky130_fd_pr__res_high_po   w=1 l=316                                        $ 103 kOhm, 7.6 uA at tt

* follower amplifier, emit_a inverting, ctat_f non-inverting
xe2f  ctat_d  ctat_f  ctat_t  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=2       ad=0.58   as=0.58   pd=4.58  ps=4.58  $ low Vt for the Veb input, W/L 1 for a low gm
xe2a  ctat_g  emit_a  ctat_t  VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=2       ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matches xe2f
xl2d  ctat_d  ctat_d  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=4       ad=1.16   as=1.16   pd=8.58  ps=8.58  $ one unit, same density as xpc
xl2o  ctat_g  ctat_d  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=4       ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matches xl2d
xt2   ctat_t  tail_g  VSS     VSS  sky130_fd_pr__nfet_01v8     w=8    l=2 nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74 $ 4 uA tail
xcc2  ctat_g  VDD                  sky130_fd_pr__cap_mim_m3_1  w=45 l=45                                        $ 4.1 pF, keeps R2's pole outside the loop

* amplifier tail
xpt   tail_g  ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=4       ad=1.16   as=1.16   pd=8.58  ps=8.58  $ one PTAT unit
xnt   tail_g  tail_g  VSS     VSS  sky130_fd_pr__nfet_01v8     w=2    l=2       ad=0.58   as=0.58   pd=4.58  ps=4.58  $ tail diode, 1 uA

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The multiplier also rests with no current, where ptat_g floats near VDD.
* The weak pull-up holds the kick device on until the tail diode carries
* current. The sense device is a 4:1 copy of that diode, so it wins by a
* current ratio at every corner rather than by a threshold.
xs1   kick    VSS     VDD     VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=16      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ weak pull-up, under 0.5 uA
xs2   kick    tail_g  VSS     VSS  sky130_fd_pr__nfet_01v8     w=8    l=2 nf=4  ad=1.16   as=1.74   pd=9.16  ps=13.74 $ 4 uA copy of xnt
xs3   ptat_g  kick    VSS     VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ small kick

* ----------------------------------------------------------------------------
* Output mirrors
* ----------------------------------------------------------------------------

* Each output sums seventeen PTAT units and three CTAT units. The mix holds the
* three sign-off corners within a few per cent.
xo1p  IB_GM   ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=68   l=4 nf=17 ad=10.44  as=10.44  pd=77.22 ps=77.22 $ 17 uA PTAT
xo1c  IB_GM   ctat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=12   l=4 nf=3  ad=2.32   as=2.32   pd=17.16 ps=17.16 $ 2.9 uA CTAT
xo2p  IB_CP   ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=68   l=4 nf=17 ad=10.44  as=10.44  pd=77.22 ps=77.22 $ 17 uA PTAT
xo2c  IB_CP   ctat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=12   l=4 nf=3  ad=2.32   as=2.32   pd=17.16 ps=17.16 $ 2.9 uA CTAT
xo3p  IB_CMP  ptat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=68   l=4 nf=17 ad=10.44  as=10.44  pd=77.22 ps=77.22 $ 17 uA PTAT
xo3c  IB_CMP  ctat_g  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt w=12   l=4 nf=3  ad=2.32   as=2.32   pd=17.16 ps=17.16 $ 2.9 uA CTAT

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
