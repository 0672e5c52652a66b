* ============================================================================
* pfd_dz.spice  dead-zone PFD with sticky activity flag
* ============================================================================

.subckt pfd_dz REFP DIV FLAG_CLR UPD DND HELPER_FLAG VDD VSS

* ----------------------------------------------------------------------------
* REFP replica delay
* ----------------------------------------------------------------------------

* REFP is delayed by gates that track the VCO-to-DIV path (buffer, retimer, output inverter), so
* the helper's lock offset follows that delay over the corners. The load on rd2 moves the window
* about 18 ps later at tt. Driven by the VCO core, the helper's offset reads 12 to 34 ps later
* than with the driven tank of the dz bench, so the window sits between the two.
xrd1  REFP   VSS VSS VDD VDD rd1  sky130_fd_sc_hd__inv_1
xrd2  rd1    VSS VSS VDD VDD rd2  sky130_fd_sc_hd__inv_1
xrdz  rd2    VSS VSS VDD VDD rdz  sky130_fd_sc_hd__inv_1                    $ load only, about 18 ps at tt
xrd3  rd2    VSS VSS VDD VDD rd3  sky130_fd_sc_hd__inv_1
xrd4  rd3    VSS VSS VDD VDD refd sky130_fd_sc_hd__inv_1
xrdx  rd3    VSS VSS VDD VDD rdx  sky130_fd_sc_hd__inv_1                    $ load only, trims the replica by 10 ps

* ----------------------------------------------------------------------------
* Early and late copies of both edges
* ----------------------------------------------------------------------------

* Each edge goes through two matched inverter pairs, one with an RC between its inverters. The
* early REFP meets the late DIV in one detector and the late REFP meets the early DIV in the
* other, so the window sits on the replica delay and its half-width is the RC's extra delay
* plus the narrowest pulse that a lead gate passes. Gate delays cancel between the pairs.
* The RC is a long resistor into the next inverter's input alone. The minimum MIM on that node
* gave a half-width of 118 ps at slow, and with the inv_2 driving it the delay followed the gates.
xre1  refd   VSS VSS VDD VDD re1  sky130_fd_sc_hd__inv_2
xre2  re1    VSS VSS VDD VDD refe sky130_fd_sc_hd__inv_1
xrl1  refd   VSS VSS VDD VDD rl1  sky130_fd_sc_hd__inv_2
xrrl  rl1    rl2 VSS sky130_fd_pr__res_high_po w=0.35 l=8                   $ about 8 kOhm into one inverter input, D of 43 ps at fast
xrl3  rl2    VSS VSS VDD VDD refl sky130_fd_sc_hd__inv_1

xde1  DIV    VSS VSS VDD VDD de1  sky130_fd_sc_hd__inv_2
xde2  de1    VSS VSS VDD VDD dive sky130_fd_sc_hd__inv_1
xdl1  DIV    VSS VSS VDD VDD dl1  sky130_fd_sc_hd__inv_2
xrdl  dl1    dl2 VSS sky130_fd_pr__res_high_po w=0.35 l=8                   $ matches the REFP resistor
xdl3  dl2    VSS VSS VDD VDD divl sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Up detector, late REFP against early DIV
* ----------------------------------------------------------------------------

* The resets are held back by two inverters so both flops are seen set before they clear, which
* avoids the lock-up of a PFD with an instant reset. The copies' spread must stay well below the
* clock-to-output and reset delay, or a late edge that lands inside the reset sets its flop again
* after the reset and holds the detector in one state.
xfuu  refl     VDD up_rst VSS VSS VDD VDD up_ref up_refb sky130_fd_sc_hd__dfrbp_1
xfud  dive     VDD up_rst VSS VSS VDD VDD up_div up_divb sky130_fd_sc_hd__dfrbp_1
xrua  up_ref   up_div VSS VSS VDD VDD up_rsn  sky130_fd_sc_hd__nand2_1
xru1  up_rsn   VSS    VSS VDD VDD up_rs1      sky130_fd_sc_hd__inv_1
xru2  up_rs1   VSS    VSS VDD VDD up_rst      sky130_fd_sc_hd__inv_1

xlup  up_ref   up_divb VSS VSS VDD VDD lupn   sky130_fd_sc_hd__nand2_2
xoup  lupn     VSS     VSS VDD VDD UPD        sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Down detector, early REFP against late DIV
* ----------------------------------------------------------------------------

xfdu  refe     VDD dn_rst VSS VSS VDD VDD dn_ref dn_refb sky130_fd_sc_hd__dfrbp_1
xfdd  divl     VDD dn_rst VSS VSS VDD VDD dn_div dn_divb sky130_fd_sc_hd__dfrbp_1
xrna  dn_ref   dn_div VSS VSS VDD VDD dn_rsn  sky130_fd_sc_hd__nand2_1
xrn1  dn_rsn   VSS    VSS VDD VDD dn_rs1      sky130_fd_sc_hd__inv_1
xrn2  dn_rs1   VSS    VSS VDD VDD dn_rst      sky130_fd_sc_hd__inv_1

xldn  dn_div   dn_refb VSS VSS VDD VDD ldnn   sky130_fd_sc_hd__nand2_2
xodn  ldnn     VSS     VSS VDD VDD DND        sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Pulse stretcher and sticky flag
* ----------------------------------------------------------------------------

* The stretcher has its own inverters on the lead nodes, so it adds no load to UPD and DND and
* sees a sharper pulse than the pump does.
xsup  lupn   VSS VSS VDD VDD sup  sky130_fd_sc_hd__inv_1
xsdn  ldnn   VSS VSS VDD VDD sdn  sky130_fd_sc_hd__inv_1
xmsu  st     sup VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ discharges st in a few ps
xmsd  st     sdn VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ discharges st in a few ps
xmsp  st     VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, about 1 ns recovery
xist  st     VSS VSS VDD VDD stp  sky130_fd_sc_hd__inv_1
xicl  FLAG_CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1
xflg  stp    VDD clrb VSS VSS VDD VDD HELPER_FLAG sky130_fd_sc_hd__dfrtp_1

.ends pfd_dz
