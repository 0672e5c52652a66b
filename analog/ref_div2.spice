* ============================================================================
* ref_div2.spice  divide-by-two of the buffered reference
* ============================================================================

.subckt ref_div2 REFB CLK_LOGIC VDD VSS

* ----------------------------------------------------------------------------
* Toggle flip-flop
* ----------------------------------------------------------------------------

* Q_N feeds D, so every state toggles and no reset is needed.
xff    REFB toggle VSS VSS VDD VDD half toggle sky130_fd_sc_hd__dfxbp_1 $ kit static flip-flop

* ----------------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------------

xdrv   half VSS VSS VDD VDD CLK_LOGIC   sky130_fd_sc_hd__clkbuf_8 $ 200 ps edges into 100 fF

.ends ref_div2
