* ============================================================================
* out_buf.spice  converter clock buffer with 6-bit duty trim
* ============================================================================

.subckt out_buf VCO_P TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK_OUT VDD VSS

* ----------------------------------------------------------------------------
* Input stage, twin of div_buf
* ----------------------------------------------------------------------------

xcin  VCO_P  in     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                            $ shared twin coupling cap
xrfb  in     first  VSS sky130_fd_pr__res_high_po w=0.35 l=20                                    $ self-bias, pole far below f_vco
xmp1  first  in     VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ shared twin size
xmn1  first  in     VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ shared twin size

* ----------------------------------------------------------------------------
* Squaring and drive
* ----------------------------------------------------------------------------

xmp2  second first  VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ same load as div_buf
xmn2  second first  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58  $ same load as div_buf

xmp3  third  second VDD VDD sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ fanout of two
xmn3  third  second VSS VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ fanout of two

xmp4  fourth third  VDD VDD sky130_fd_pr__pfet_01v8 w=12  l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ fanout of two
xmn4  fourth third  VSS VSS sky130_fd_pr__nfet_01v8 w=6   l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ fanout of two

xmp5  CLK_OUT fourth VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96  as=6.96  pd=48.58 ps=48.58 $ fast edges into 50 fF
xmn5  CLK_OUT fourth VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58 $ fast edges into 50 fF

* ----------------------------------------------------------------------------
* Duty trim
* ----------------------------------------------------------------------------

* The trim moves the DC level of node in against the first stage's trip
* point. A net current drawn from in flows back through xrfb, so in sits
* below first by I*R and the first stage spends longer high. A fixed source
* of 32 units cancels the sink at code 32, so that code is untrimmed.

* unit current reference
xrref VDD    nref   VSS sky130_fd_pr__res_high_po w=0.35 l=300                                   $ about 3.6 uA, 32 units
xnref nref   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 unit fingers

* fixed source of 32 units
xnsrc pmir   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ copy of xnref
xpdio pmir   pmir   VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=2       ad=1.16 as=1.16 pd=8.58  ps=8.58  $ long for matching
xpsrc in     pmir   VDD VDD sky130_fd_pr__pfet_01v8 w=4  l=2       ad=1.16 as=1.16 pd=8.58  ps=8.58  $ copy of xpdio

* binary sinks
xnu0  leg0   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=4        ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 1 unit
xnu1  leg1   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=2  l=4 nf=2   ad=0.29 as=0.58 pd=2.58  ps=5.16  $ 2 units
xnu2  leg2   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=4 nf=4   ad=0.58 as=0.87 pd=5.16  ps=7.74  $ 4 units
xnu3  leg3   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=8  l=4 nf=8   ad=1.16 as=1.45 pd=10.32 ps=12.9  $ 8 units
xnu4  leg4   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16  ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 units
xnu5  leg5   nref   VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32  ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 units

* leg switches
xns0  in     TRIM0  leg0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on in
xns1  in     TRIM1  leg1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on in
xns2  in     TRIM2  leg2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on in
xns3  in     TRIM3  leg3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on in
xns4  in     TRIM4  leg4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on in
xns5  in     TRIM5  leg5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on in

.ends out_buf
