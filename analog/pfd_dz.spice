* ============================================================================
* pfd_dz.spice  dead-zone PFD with sticky activity flag
* ============================================================================

.subckt pfd_dz REFP DIV FLAG_CLR UPD DND HELPER_FLAG VDD VSS

* ----------------------------------------------------------------------------
* REFP replica delay
* ----------------------------------------------------------------------------

* REFP is delayed by gates that track the VCO-to-DIV path (buffer, retimer, output inverter), so
* the helper's lock offset stays near zero at every corner instead of following that delay.
xrd1  REFP   VSS VSS VDD VDD rd1  sky130_fd_sc_hd__inv_1
xrd2  rd1    VSS VSS VDD VDD rd2  sky130_fd_sc_hd__inv_1
xrd3  rd2    VSS VSS VDD VDD rd3  sky130_fd_sc_hd__inv_1
xrd4  rd3    VSS VSS VDD VDD rd4  sky130_fd_sc_hd__inv_1
xrd5  rd4    VSS VSS VDD VDD rd5  sky130_fd_sc_hd__inv_1
xrd6  rd5    VSS VSS VDD VDD refd sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Tri-state PFD with delayed reset
* ----------------------------------------------------------------------------

xfup  refd   VDD rstb VSS VSS VDD VDD up   upb sky130_fd_sc_hd__dfrbp_1
xfdn  DIV    VDD rstb VSS VSS VDD VDD dn   dnb sky130_fd_sc_hd__dfrbp_1

* The reset is held back by two inverters so both flops are seen set before they clear, which
* avoids the lock-up of a PFD with an instant reset.
xrna  up     dn  VSS VSS VDD VDD rsn  sky130_fd_sc_hd__nand2_1
xrs1  rsn    VSS VSS VDD VDD rs1  sky130_fd_sc_hd__inv_1
xrs2  rs1    VSS VSS VDD VDD rstb sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Lead detection
* ----------------------------------------------------------------------------

xlup  up     dnb VSS VSS VDD VDD lupn sky130_fd_sc_hd__nand2_2
xldn  dn     upb VSS VSS VDD VDD ldnn sky130_fd_sc_hd__nand2_2

* ----------------------------------------------------------------------------
* Pulse shrinkers
* ----------------------------------------------------------------------------

* A lead pulse passes only the part of it that outlasts the fall of its RC node to the inverter
* threshold, and that delay is the dead zone. Both branches hold one inverter, so their own
* delays cancel to first order.
xsu1  lupn   VSS VSS VDD VDD lup  sky130_fd_sc_hd__inv_1
xrsu  lupn   su2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.5                $ trimmed for 80 ps dead zone at tt
xcsu  su2    VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2                         $ minimum MIM, sets dead zone
xsu3  su2    VSS VSS VDD VDD su3  sky130_fd_sc_hd__inv_1
xsu4  lup    su3 VSS VSS VDD VDD su4  sky130_fd_sc_hd__nand2_1
xsu5  su4    VSS VSS VDD VDD UPD  sky130_fd_sc_hd__inv_2

xsd1  ldnn   VSS VSS VDD VDD ldn  sky130_fd_sc_hd__inv_1
xrsd  ldnn   sd2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.5                $ trimmed for 80 ps dead zone at tt
xcsd  sd2    VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2                         $ minimum MIM, sets dead zone
xsd3  sd2    VSS VSS VDD VDD sd3  sky130_fd_sc_hd__inv_1
xsd4  ldn    sd3 VSS VSS VDD VDD sd4  sky130_fd_sc_hd__nand2_1
xsd5  sd4    VSS VSS VDD VDD DND  sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Pulse stretcher and sticky flag
* ----------------------------------------------------------------------------

xmsu  st     UPD VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ discharges st in a few ps
xmsd  st     DND VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ discharges st in a few ps
xmsp  st     VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, about 1 ns recovery
xist  st     VSS VSS VDD VDD stp  sky130_fd_sc_hd__inv_1
xicl  FLAG_CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1
xflg  stp    VDD clrb VSS VSS VDD VDD HELPER_FLAG sky130_fd_sc_hd__dfrtp_1

.ends pfd_dz
