* ============================================================================
* cnt_div4.spice  static divide-by-4 of DIV for the band counter
* ============================================================================

.subckt cnt_div4 DIV CNT_CLK VDD VSS

* ----------------------------------------------------------------------------
* Two-bit Johnson counter
* ----------------------------------------------------------------------------

* Every one of the four states lies on the count cycle, so the counter starts from any power-up state.
xff1  DIV   q2b  VSS VSS VDD VDD q1      sky130_fd_sc_hd__dfxtp_1
xff2  DIV   q1   VSS VSS VDD VDD q2      sky130_fd_sc_hd__dfxtp_1
xinv1 q2    VSS  VSS VDD VDD q2b         sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------

xinv2 q2b   VSS  VSS VDD VDD CNT_CLK     sky130_fd_sc_hd__inv_2

.ends cnt_div4
