* ============================================================================
* sspd.spice  transmission-gate sub-sampler with antiphase dummies
* ============================================================================

.subckt sspd VCO_P VCO_N STRB STRBB STRBD VS_P VS_N VDD VSS

* STRBD is not connected inside, since the dummies share the main gate nodes.

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------

* Each gate pair is driven from the opposite strobe through one inverter.
* The inverter delay cancels the early turn-off of the gates and the track
* lag, so the sample falls near the 50 % point of STRB at this pin. Driven
* from the strobes directly, the sample leads that point by about 19 ps.
xgnp  gate_n   STRBB    VDD     VDD  sky130_fd_pr__pfet_01v8      w=24  l=0.15 nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74  $ track edge into main nfets and dummy pfets
xgnn  gate_n   STRBB    VSS     VSS  sky130_fd_pr__nfet_01v8      w=24  l=0.15 nf=4 ad=3.48  as=5.22  pd=25.16 ps=37.74  $ hold edge, 112 um of gate to move
xgpp  gate_p   STRB     VDD     VDD  sky130_fd_pr__pfet_01v8      w=64  l=0.15 nf=8 ad=9.28  as=11.6  pd=66.32 ps=82.9  $ hold edge, sized to centre the error over corners
xgpn  gate_p   STRB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=12  l=0.15 nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16  $ track edge into main pfets and dummy nfets

* ----------------------------------------------------------------------------
* Main samplers
* ----------------------------------------------------------------------------

xmpn  VS_P     gate_n   VCO_P   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ low threshold at mid-rail input
xmpp  VS_P     gate_p   VCO_P   VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ twice nfet width for balance
xmnn  VS_N     gate_n   VCO_N   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ same as VCO_P side
xmnp  VS_N     gate_p   VCO_N   VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ same as VCO_P side

* Hold nodes
* The nfet channel charge outweighs the pfet's and would pull the held
* common mode down by 0.1 to 0.2 V, into the gm pair's tail headroom. A
* half-width nfet, shorted and strobed in antiphase, takes it back.
xcjp  VS_P     gate_p   VS_P    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ half of sampler nfet
xcjn  VS_N     gate_p   VS_N    VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ half of sampler nfet

* ----------------------------------------------------------------------------
* Dummy samplers
* ----------------------------------------------------------------------------

* Each dummy device shares its gate node with the main device of the other
* type, so the dummy starts to track on the very edge that ends the main
* track. The tank load then stays constant however wide the strobe is.
xdpn  dummy_p  gate_p   VCO_P   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ copy of main sampler
xdpp  dummy_p  gate_n   VCO_P   VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ copy of main sampler
xdnn  dummy_n  gate_p   VCO_N   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ copy of main sampler
xdnp  dummy_n  gate_n   VCO_N   VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ copy of main sampler

* Dummy hold nodes
xdjp  dummy_p  gate_n   dummy_p VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xcjp
xdjn  dummy_n  gate_n   dummy_n VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xcjn
xdcp  VSS      dummy_p  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ copy of gm input gate
xdcn  VSS      dummy_n  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ copy of gm input gate

.ends sspd
