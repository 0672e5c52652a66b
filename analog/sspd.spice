* ============================================================================
* sspd.spice  transmission-gate sub-sampler with antiphase dummies
* ============================================================================

.subckt sspd VCO_P VCO_N STRB STRBB STRBD VS_P VS_N VDD VSS

* ----------------------------------------------------------------------------
* Gate drivers
* ----------------------------------------------------------------------------

* Each gate pair is driven from the opposite strobe through one inverter.
* The inverter delay cancels the early turn-off of the gates and the track
* lag, so the sample falls near the 50 % point of STRB at this pin. Driven
* from the strobes directly, the sample leads that point by about 19 ps.
xgnp  gate_n   STRBB    VDD     VDD  sky130_fd_pr__pfet_01v8      w=12  l=0.15 nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16  $ track edge, less critical
xgnn  gate_n   STRBB    VSS     VSS  sky130_fd_pr__nfet_01v8      w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ hold edge into two nfet gates
xgpp  gate_p   STRB     VDD     VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ hold edge into pfet and cancel gates
xgpn  gate_p   STRB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=10  l=0.15 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16  $ track edge, less critical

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

xdgp  dummy_gp STRBD    VDD     VDD  sky130_fd_pr__pfet_01v8      w=12  l=0.15 nf=2 ad=1.74  as=3.48  pd=12.58 ps=25.16  $ two dummy pfet and cancel gates
xdgn  dummy_gp STRBD    VSS     VSS  sky130_fd_pr__nfet_01v8      w=4   l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58  $ two dummy pfet and cancel gates

xdpn  dummy_p  STRBD    VCO_P   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ copy of main sampler
xdpp  dummy_p  dummy_gp VCO_P   VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ copy of main sampler
xdnn  dummy_n  STRBD    VCO_N   VSS  sky130_fd_pr__nfet_01v8_lvt  w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74  $ copy of main sampler
xdnp  dummy_n  dummy_gp VCO_N   VDD  sky130_fd_pr__pfet_01v8      w=32  l=0.15 nf=8 ad=4.64  as=5.8   pd=34.32 ps=42.9  $ copy of main sampler

* Dummy hold nodes
xdjp  dummy_p  dummy_gp dummy_p VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xcjp
xdjn  dummy_n  dummy_gp dummy_n VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.15 nf=2 ad=1.16  as=2.32  pd=8.58  ps=17.16  $ copy of xcjn
xdcp  VSS      dummy_p  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ copy of gm input gate
xdcn  VSS      dummy_n  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.5 l=0.4       ad=0.725 as=0.725 pd=5.58  ps=5.58  $ copy of gm input gate

.ends sspd
