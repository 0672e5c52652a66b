* ============================================================================
* out_buf.spice  converter clock buffer with 6-bit duty trim
* ============================================================================

.subckt out_buf VCO_P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_OUT VDD VSS

* ----------------------------------------------------------------------------
* Input stage, twin of div_buf
* ----------------------------------------------------------------------------

* The input is biased from the average of CLK_OUT rather than from its own
* output. The loop then holds the output duty near the average that the trim
* sets, so the trim step depends little on the input swing and stage gain,
* which vary by a factor of two over the corners. With the VCO running its
* gain is low and it settles within 15 ns. The tap cap was raised from
* 8 x 8 um to 16 x 16 um because the loop rang without settling at ss,
* 1.71 V, -40 C.
xcin  VCO_P  in     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                            $ shared twin coupling cap
xrfa  in     tap    VSS sky130_fd_pr__res_high_po w=0.35 l=10                                    $ keeps the tap ripple off in
xrfb  tap    CLK_OUT VSS sky130_fd_pr__res_high_po w=0.35 l=12                                   $ trim step, I_unit*R over VDD
xctap tap    VSS        sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                     $ dominant pole of the loop
xmp1  first  in     VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ shared twin size
xmn1  first  in     VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ shared twin size

* ----------------------------------------------------------------------------
* Squaring and drive
* ----------------------------------------------------------------------------

xmp2  second first  VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ same load as div_buf
xmn2  second first  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ same load as div_buf

xmp3  third  second VDD VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ fanout of two
xmn3  third  second VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ fanout of two

xmp4  fourth third  VDD VDD sky130_fd_pr__pfet_01v8 w=16  l=0.15 ad=4.64  as=4.64  pd=32.58 ps=32.58 $ fanout of two, stronger pull-up
xmn4  fourth third  VSS VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ fanout of two

* The output pfet is 3.5 times the nfet so that both edges have the same
* shape. Unequal edges shift the average seen by duty_det away from the
* duty at VDD/2 (0.6 % with a ratio of 2).
xmp5  CLK_OUT fourth VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.15 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ rise matches fall into 50 fF
xmn5  CLK_OUT fourth VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ about 30 ps edges into 50 fF

* ----------------------------------------------------------------------------
* Duty trim
* ----------------------------------------------------------------------------

* The DAC draws a net current from tap, which returns through xrfb, so the
* loop settles with the average of CLK_OUT above in by I*R and the duty
* rises with the code. The fixed source is 27 units, 5 short of the sink at
* code 32, to lift the untrimmed duty by about 1 % because the input
* inverter trips below VDD/2. The DAC sits on the decoupled tap rather
* than on in because its switched drain capacitance on in would change the
* input swing with the code and break monotonicity.

* unit current reference
* The reference is the triode current of a long nfet with its gate at VDD.
* It falls at slow and rises at fast as the loop's own gain does. With a
* resistor reference the step spread by a factor of 1.5 over the corners.
xnon  pmir   VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2     ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 14 uA at tt
xpdio pmir   pmir   VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2     ad=1.16   as=1.16   pd=8.58 ps=8.58 $ long for matching
xpref nref   pmir   VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=2     ad=1.16   as=1.16   pd=8.58 ps=8.58 $ copy of xpdio
xnref nref   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=4 m=32 ad=0.29  as=0.29   pd=2.58 ps=2.58 $ 32 units

* fixed source of 27 units
xpsrc tap    pmir   VDD VDD sky130_fd_pr__pfet_01v8 w=3.375 l=2    ad=0.979  as=0.979  pd=7.33 ps=7.33 $ 27/32 of xpdio

* binary sinks
* Each leg is a multiple of one unit device. Fingered devices of large total
* width fall in another model bin and break the binary ratio.
xnu0  leg0   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit
xnu1  leg1   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units
xnu2  leg2   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units
xnu3  leg3   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xnu4  leg4   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units
xnu5  leg5   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units

* leg switches
xns0  tap    TRIM0  leg0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop small against the leg Vds
xns1  tap    TRIM1  leg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop small against the leg Vds
xns2  tap    TRIM2  leg2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop small against the leg Vds
xns3  tap    TRIM3  leg3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop small against the leg Vds
xns4  tap    TRIM4  leg4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop small against the leg Vds
xns5  tap    TRIM5  leg5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop small against the leg Vds

* ----------------------------------------------------------------------------
* Swing detector
* ----------------------------------------------------------------------------

* With VCO_P still, the bias loop is a five-inverter ring closed through the
* RC filter and runs at 140 to 350 MHz. While the VCO does not swing, the
* detector pulls tap to VDD, which holds CLK_OUT low and leaves the running
* loop untouched. The peak follower is bled by 8 units against 1 unit for its
* unswung copy, so a still input reads 60 to 100 mV below the copy and a
* running one 110 to 320 mV above it. Its gate is AC-coupled so that the
* tank's common mode, one pfet Vsg below VDD in the VCO core, does not eat
* the headroom of the bleed sinks.
xcdp  VCO_P  gp         sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                         $ about 14 times the follower gate
xrdp  gp     dbias  VSS sky130_fd_pr__res_high_po w=0.35 l=100                                     $ 100 kOhm, far above the coupling reactance
xrdt  VDD    dbias  VSS sky130_fd_pr__res_high_po w=0.35 l=100                                     $ divider to VDD/2
xrdb  dbias  VSS    VSS sky130_fd_pr__res_high_po w=0.35 l=100                                     $ divider to VDD/2
xnfp  VDD    gp     peak VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast enough to follow 3.2 GHz peaks
xnfr  VDD    dbias  rest VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xnfp
xcpk  peak   VSS        sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                         $ small, so that a stop is seen in 5 ns
xnbp  peak   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units
xnbr  rest   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit

xptl  ctail  pmir   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of xpdio
xpcp  dp     peak   ctail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet pair for the low common mode
xpcr  dr     rest   ctail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pfet pair for the low common mode
xncp  dp     dp     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xncr  dr     dp     VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load

xpi1  idle   dr     VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ squaring
xni1  idle   dr     VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squaring
xpi2  alive  idle   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ squaring
xni2  alive  idle   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ squaring

* loop park
xpen  tap    alive  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outweighs xrfb and the DAC

.ends out_buf
