* ============================================================================
* pulser.spice  sampling strobes, pump pulse and PFD reference
* ============================================================================

.subckt pulser REFB STRB STRBB STRBD PUMP REFP VDD VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

xin1p  ref_n         REFB       VDD         VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58  $ light load on REFB
xin1n  ref_n         REFB       VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15      ad=0.145  as=0.145  pd=1.58  ps=1.58  $ light load on REFB
xin2p  rise          ref_n      VDD         VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives chain and gate
xin2n  rise          ref_n      VSS         VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives chain and gate

* ----------------------------------------------------------------------------
* Strobe width chain
* ----------------------------------------------------------------------------

xw1p   width1        rise       VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.16      ad=0.464  as=0.464  pd=3.78  ps=3.78  $ stage delay sets strobe width
xw1n   width1        rise       VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.16      ad=0.232  as=0.232  pd=2.18  ps=2.18  $ stage delay sets strobe width
xw2p   width2        width1     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.16      ad=0.464  as=0.464  pd=3.78  ps=3.78  $ delay stage
xw2n   width2        width1     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.16      ad=0.232  as=0.232  pd=2.18  ps=2.18  $ delay stage
xw3p   width3        width2     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.16      ad=0.464  as=0.464  pd=3.78  ps=3.78  $ delay stage
xw3n   width3        width2     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.16      ad=0.232  as=0.232  pd=2.18  ps=2.18  $ delay stage
xw4p   width4        width3     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.16      ad=0.464  as=0.464  pd=3.78  ps=3.78  $ delay stage
xw4n   width4        width3     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.16      ad=0.232  as=0.232  pd=2.18  ps=2.18  $ delay stage
xw5p   width5        width4     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.16      ad=0.464  as=0.464  pd=3.78  ps=3.78  $ delay stage
xw5n   width5        width4     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.16      ad=0.232  as=0.232  pd=2.18  ps=2.18  $ delay stage
xw6p   width6        width5     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.6  l=0.16      ad=0.464  as=0.464  pd=3.78  ps=3.78  $ delay stage
xw6n   width6        width5     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.8  l=0.16      ad=0.232  as=0.232  pd=2.18  ps=2.18  $ delay stage
xw7p   fall          width6     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ sharp edge into both gates
xw7n   fall          width6     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ sharp edge into both gates

* ----------------------------------------------------------------------------
* Track gate and its replica
* ----------------------------------------------------------------------------

* REFP leaves the same edge of fall through a NAND of the same size and a
* copy of the STRBB driver, so its rising edge follows the hold edge.
xgap   track_n       rise       VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ track edge pull-up
xgbp   track_n       fall       VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ hold edge pull-up
xgan   track_n       rise       gate_mid    VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pull-down
xgbn   gate_mid      fall       VSS         VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pull-down

xrap   replica_n     VDD        VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ held off, copies pull-up load
xrbp   replica_n     fall       VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ hold edge pull-up
xran   replica_n     VDD        replica_mid VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ held on, copies stack
xrbn   replica_mid   fall       VSS         VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ stacked pull-down

* ----------------------------------------------------------------------------
* STRB driver
* ----------------------------------------------------------------------------

* The always-on pass gate stands in for the fourth inversion of the STRBB
* path. Its sizes set the STRB to STRBB skew, which moves the hold instant
* one for one, so retune them with the sampler attached.
xsa1p  strb1         track_n    VDD         VDD  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  $ taper stage
xsa1n  strb1         track_n    VSS         VSS  sky130_fd_pr__nfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ taper stage
xsatn  strb1         VDD        strb2       VSS  sky130_fd_pr__nfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ stands in for an inversion
xsatp  strb1         VSS        strb2       VDD  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  $ stands in for an inversion
xsa2p  strb3         strb2      VDD         VDD  sky130_fd_pr__pfet_01v8  w=10   l=0.15 nf=2 ad=1.45   as=2.9    pd=10.58 ps=21.16  $ taper by three
xsa2n  strb3         strb2      VSS         VSS  sky130_fd_pr__nfet_01v8  w=5    l=0.15      ad=1.45   as=1.45   pd=10.58 ps=10.58  $ taper by three
xsa3p  STRB          strb3      VDD         VDD  sky130_fd_pr__pfet_01v8  w=32   l=0.15 nf=8 ad=4.64   as=5.8    pd=34.32 ps=42.9  $ pfet gate driver of the sampler
xsa3n  STRB          strb3      VSS         VSS  sky130_fd_pr__nfet_01v8  w=16   l=0.15 nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74  $ pfet gate driver of the sampler

* ----------------------------------------------------------------------------
* STRBB driver
* ----------------------------------------------------------------------------

xsb1p  strbb1        track_n    VDD         VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ taper stage
xsb1n  strbb1        track_n    VSS         VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58  $ taper stage
xsb2p  strbb2        strbb1     VDD         VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ extra inversion
xsb2n  strbb2        strbb1     VSS         VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58  $ extra inversion
xsb3p  strbb3        strbb2     VDD         VDD  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  $ taper by two
xsb3n  strbb3        strbb2     VSS         VSS  sky130_fd_pr__nfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ taper by two
xsb4p  STRBB         strbb3     VDD         VDD  sky130_fd_pr__pfet_01v8  w=32   l=0.15 nf=8 ad=4.64   as=5.8    pd=34.32 ps=42.9  $ taper by two, into sampler drivers
xsb4n  STRBB         strbb3     VSS         VSS  sky130_fd_pr__nfet_01v8  w=16   l=0.15 nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74  $ taper by two, into sampler drivers

* ----------------------------------------------------------------------------
* STRBD driver
* ----------------------------------------------------------------------------

* STRBD drives no sampler gate. The chain is kept so that track_n carries the
* load that the REFP replica copies, and so that the STRBD pin stays driven.
xsd1p  strbd1        track_n    VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ taper stage
xsd1n  strbd1        track_n    VSS         VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ taper stage
xsd2p  strbd2        strbd1     VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ extra inversion
xsd2n  strbd2        strbd1     VSS         VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ extra inversion
xsd3p  strbd3        strbd2     VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ taper stage
xsd3n  strbd3        strbd2     VSS         VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ taper stage
xsd4p  STRBD         strbd3     VDD         VDD  sky130_fd_pr__pfet_01v8  w=16   l=0.15 nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74  $ STRBD pin and its wire
xsd4n  STRBD         strbd3     VSS         VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16  $ STRBD pin and its wire

* ----------------------------------------------------------------------------
* REFP replica driver
* ----------------------------------------------------------------------------

xrl1p  replica_load1 replica_n  VDD         VDD  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  $ copies STRB driver load
xrl1n  replica_load1 replica_n  VSS         VSS  sky130_fd_pr__nfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ copies STRB driver load
xrl2p  replica_load2 replica_n  VDD         VDD  sky130_fd_pr__pfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ copies STRBD driver load
xrl2n  replica_load2 replica_n  VSS         VSS  sky130_fd_pr__nfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ copies STRBD driver load
xrf1p  refp1         replica_n  VDD         VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ copy of STRBB path
xrf1n  refp1         replica_n  VSS         VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58  $ copy of STRBB path
xrf2p  refp2         refp1      VDD         VDD  sky130_fd_pr__pfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ copy of STRBB path
xrf2n  refp2         refp1      VSS         VSS  sky130_fd_pr__nfet_01v8  w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58  $ copy of STRBB path
xrf3p  refp3         refp2      VDD         VDD  sky130_fd_pr__pfet_01v8  w=12   l=0.15 nf=2 ad=1.74   as=3.48   pd=12.58 ps=25.16  $ copy of STRBB path
xrf3n  refp3         refp2      VSS         VSS  sky130_fd_pr__nfet_01v8  w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58  $ copy of STRBB path
xrf4p  REFP          refp3      VDD         VDD  sky130_fd_pr__pfet_01v8  w=32   l=0.15 nf=8 ad=4.64   as=5.8    pd=34.32 ps=42.9  $ copy of STRBB path
xrf4n  REFP          refp3      VSS         VSS  sky130_fd_pr__nfet_01v8  w=16   l=0.15 nf=4 ad=2.32   as=3.48   pd=17.16 ps=25.74  $ copy of STRBB path
xrfcp  refp_load     REFP       VDD         VDD  sky130_fd_pr__pfet_01v8  w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16  $ trims REFP edge onto the hold edge
xrfcn  refp_load     REFP       VSS         VSS  sky130_fd_pr__nfet_01v8  w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58  $ trims REFP edge onto the hold edge

* ----------------------------------------------------------------------------
* Pump pulse
* ----------------------------------------------------------------------------

xp1p   pump1         fall       VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.4       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xp1n   pump1         fall       VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.4       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage
xp2p   pump_start    pump1      VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.4       ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xp2n   pump_start    pump1      VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.4       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage

xq1p   length1       pump_start VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xq1n   length1       pump_start VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.35      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage
xq2p   length2       length1    VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xq2n   length2       length1    VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.35      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage
xq3p   length3       length2    VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xq3n   length3       length2    VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.35      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage
xq4p   length4       length3    VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xq4n   length4       length3    VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.35      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage
xq5p   pump_end      length4    VDD         VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.35      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ delay stage
xq5n   pump_end      length4    VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.35      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ delay stage

xpnap  pump_x        pump_start VDD         VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stacked pull-up
xpnbp  pump_n        pump_end   pump_x      VDD  sky130_fd_pr__pfet_01v8  w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stacked pull-up
xpnan  pump_n        pump_start VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15      ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR pull-down
xpnbn  pump_n        pump_end   VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15      ad=0.145  as=0.145  pd=1.58  ps=1.58  $ NOR pull-down
xpo1p  pump_b        pump_n     VDD         VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58  $ buffer
xpo1n  pump_b        pump_n     VSS         VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15      ad=0.145  as=0.145  pd=1.58  ps=1.58  $ buffer
xpo2p  PUMP          pump_b     VDD         VDD  sky130_fd_pr__pfet_01v8  w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58  $ gm_pump switch gates
xpo2n  PUMP          pump_b     VSS         VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58  $ gm_pump switch gates

.ends pulser
