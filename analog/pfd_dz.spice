* ============================================================================
* pfd_dz.spice  dead-zone PFD with sticky activity flag
* ============================================================================

.subckt pfd_dz REFP DIV FLAG_CLR UPD DND HELPER_FLAG VDD VSS

* ----------------------------------------------------------------------------
* REFP replica delay
* ----------------------------------------------------------------------------

* REFP is delayed by gates that track the VCO-to-DIV path, so that the helper's error where the
* sampler locks stays near the charge window's centre over the corners. That path ends in the
* divider's retimer and output inverter, which are the project's own standard-threshold devices,
* so the replica is built of the same devices: kit cells, with high-threshold pull-ups, slow down
* more than that path at ss, 1.71 V, -40 C. Four inverters of inv_1's sizes, with one more of the
* same on each of the first three outputs and a smaller one on the second as loads, give REFP to
* REFD 195 ps at tt, 246 ps at slow, 164 ps at fast and 248 ps at ss, 1.71 V, -40 C, with the
* kit's cells as drawn.
xrd1n rd1   REFP VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ inv_1 sizes
xrd1p rd1   REFP VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ standard threshold, as the retimer
xrz1n rdo1  rd1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ load only
xrz1p rdo1  rd1  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ load only
xrd2n rd2   rd1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd2p rd2   rd1  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrz2n rdo2  rd2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ load only
xrz2p rdo2  rd2  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ load only
xrz4n rdo4  rd2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ load only, trims the
xrz4p rdo4  rd2  VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ lock point to the centre
xrd3n rd3   rd2  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd3p rd3   rd2  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xrz3n rdo3  rd3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ load only
xrz3p rdo3  rd3  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ load only
xrd4n refd  rd3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives both copies' inv_2
xrd4p refd  rd3  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Early and late copies of both edges
* ----------------------------------------------------------------------------

* Each edge goes through two matched inverter pairs, one with an RC between its inverters. The
* early REFP meets the late DIV in one detector and the late REFP meets the early DIV in the
* other, so the window sits on the replica delay and its half-width is the RC's extra delay
* plus the narrowest pulse that a lead gate passes. Gate delays cancel between the pairs.
* The RC is a long resistor into the next inverter's input alone. The minimum MIM on that node
* gave a half-width of 118 ps at slow, and with the inv_2 driving it the delay followed the gates.
* The pump's chains swallow UPD and DND pulses up to 60 to 120 ps wide, so the window in which the
* pump moves no charge is wider than the pulse-free one. The resistor sets that charge window,
* about +-75 ps at fast and +-100 ps at slow.
xre1  refd   VSS VSS VDD VDD re1  sky130_fd_sc_hd__inv_2
xre2  re1    VSS VSS VDD VDD refe sky130_fd_sc_hd__inv_1
xrl1  refd   VSS VSS VDD VDD rl1  sky130_fd_sc_hd__inv_2
xrrl  rl1    rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.5                $ about 15 kOhm into one inverter input
xrl3  rl2    VSS VSS VDD VDD refl sky130_fd_sc_hd__inv_1

xde1  DIV    VSS VSS VDD VDD de1  sky130_fd_sc_hd__inv_2
xde2  de1    VSS VSS VDD VDD dive sky130_fd_sc_hd__inv_1
xdl1  DIV    VSS VSS VDD VDD dl1  sky130_fd_sc_hd__inv_2
xrdl  dl1    dl2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.5                $ matches the REFP resistor
xdl3  dl2    VSS VSS VDD VDD divl sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Up detector, late REFP against early DIV
* ----------------------------------------------------------------------------

* The resets are held back by two inverters so both flops are seen set before they clear, which
* avoids the lock-up of a PFD with an instant reset. The copies' spread must stay well below the
* clock-to-output and reset delay, or a late edge that lands inside the reset sets its flop again
* after the reset and holds the detector in one state.
* The flops are dfrbp_2, whose Q_N falls about one stage after its Q rises (about 95 ps at slow).
* The lead gate takes Q of one flop and Q_N of the other, so every lead pulse starts that much
* wider. The lag grows with the gate delays that swallow pulses in the pump's chains, which keeps
* the charge window's spread over the corners small.
xfuu  refl     VDD up_rst VSS VSS VDD VDD up_ref up_refb sky130_fd_sc_hd__dfrbp_2
xfud  dive     VDD up_rst VSS VSS VDD VDD up_div up_divb sky130_fd_sc_hd__dfrbp_2
xrua  up_ref   up_div VSS VSS VDD VDD up_rsn  sky130_fd_sc_hd__nand2_1
xru1  up_rsn   VSS    VSS VDD VDD up_rs1      sky130_fd_sc_hd__inv_1
xru2  up_rs1   VSS    VSS VDD VDD up_rst      sky130_fd_sc_hd__inv_1

* UPD leaves through a tapered chain, so that the pump and its copy in the flag see full-swing
* edges. With the lead gate's own inv_2 on two nand2_4 inputs, pulses up to 120 ps wide at tt
* stayed runts.
xlup  up_ref   up_divb VSS VSS VDD VDD lupn   sky130_fd_sc_hd__nand2_2
xou1  lupn     VSS     VSS VDD VDD upo1       sky130_fd_sc_hd__inv_1
xou2  upo1     VSS     VSS VDD VDD upo2       sky130_fd_sc_hd__inv_2
xou3  upo2     VSS     VSS VDD VDD UPD        sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Down detector, early REFP against late DIV
* ----------------------------------------------------------------------------

xfdu  refe     VDD dn_rst VSS VSS VDD VDD dn_ref dn_refb sky130_fd_sc_hd__dfrbp_2
xfdd  divl     VDD dn_rst VSS VSS VDD VDD dn_div dn_divb sky130_fd_sc_hd__dfrbp_2
xrna  dn_ref   dn_div VSS VSS VDD VDD dn_rsn  sky130_fd_sc_hd__nand2_1
xrn1  dn_rsn   VSS    VSS VDD VDD dn_rs1      sky130_fd_sc_hd__inv_1
xrn2  dn_rs1   VSS    VSS VDD VDD dn_rst      sky130_fd_sc_hd__inv_1

xldn  dn_div   dn_refb VSS VSS VDD VDD ldnn   sky130_fd_sc_hd__nand2_2
xod1  ldnn     VSS     VSS VDD VDD dno1       sky130_fd_sc_hd__inv_1
xod2  dno1     VSS     VSS VDD VDD dno2       sky130_fd_sc_hd__inv_2
xod3  dno2     VSS     VSS VDD VDD DND        sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Pump copies, stretcher and sticky flag
* ----------------------------------------------------------------------------

* The flag is set from copies of helper_cp's input chains on UPD and DND, in the same cells and
* with the switch gates as loads, so it sets only for a pulse that opens the pump's switches. Set
* from the lead gates, it tripped 40 to 55 ps of error before the pump moved any charge at tt. The
* last stage of each copy carries half a switch gate, which puts the trip 2.5 to 12.5 ps of error
* after the pump's first charge over the corners and never ahead of it.
xcun  UPD    VDD VSS VSS VDD VDD cua  sky130_fd_sc_hd__nand2_4                                   $ as the pump's, FLL_EN high
xcua  cua    VSS VSS VDD VDD cub  sky130_fd_sc_hd__inv_4
xcst  cust   cub VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ the pump's up stretch
xcsr  cust   VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=2.0   ps=2.0
xcus  cust   VSS VSS VDD VDD cusb sky130_fd_sc_hd__inv_4
xcub  cusb   VSS VSS VDD VDD cupn sky130_fd_sc_hd__inv_8
xcup  cupn   VSS VSS VDD VDD cupp sky130_fd_sc_hd__inv_8
xcul1 VDD    cupn VDD VDD sky130_fd_pr__pfet_01v8 w=60  l=0.15 nf=12  ad=8.7   as=10.15 pd=63.48 ps=74.06   $ up switch gate
xcul2 VDD    cupp VDD VDD sky130_fd_pr__pfet_01v8 w=30  l=0.15 nf=6   ad=4.35  as=5.8   pd=31.74 ps=42.32   $ half the dump switch, sets the trip
xcdn  DND    VDD VSS VSS VDD VDD cda  sky130_fd_sc_hd__nand2_4                                   $ as the pump's, FLL_EN high
xcda  cda    VSS VSS VDD VDD cdb  sky130_fd_sc_hd__inv_4
xcdt  cdst   cdb VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ the pump's down stretch
xcdr  cdst   VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.7  l=0.15 ad=0.203  as=0.203  pd=2.0   ps=2.0
xcds  cdst   VSS VSS VDD VDD cdsb sky130_fd_sc_hd__inv_4
xcdb  cdsb   VSS VSS VDD VDD cdnn sky130_fd_sc_hd__inv_8
xcdp  cdnn   VSS VSS VDD VDD cdp  sky130_fd_sc_hd__inv_8
xcdl1 VSS    cdnn VSS VSS sky130_fd_pr__nfet_01v8 w=24  l=0.15 nf=6   ad=3.48  as=4.64  pd=25.74 ps=34.32   $ dump switch gate
xcdl2 VSS    cdp  VSS VSS sky130_fd_pr__nfet_01v8 w=12  l=0.15 nf=3   ad=1.74  as=2.32  pd=12.87 ps=17.16   $ half the down switch, sets the trip

xmsu  st     cupp VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ discharges st in a few ps
xmsd  st     cdp  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ discharges st in a few ps
xmsp  st     VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ weak, about 1 ns recovery
xist  st     VSS VSS VDD VDD stp  sky130_fd_sc_hd__inv_1
xicl  FLAG_CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1
xflg  stp    VDD clrb VSS VSS VDD VDD HELPER_FLAG sky130_fd_sc_hd__dfrtp_1

.ends pfd_dz
