* ============================================================================
* div_buf.spice  divider input buffer on VCO_N
* ============================================================================

.subckt div_buf VCO_N VCOD VDD VSS

* ----------------------------------------------------------------------------
* Input stage, twin of out_buf
* ----------------------------------------------------------------------------

xcin  VCO_N in   sky130_fd_pr__cap_mim_m3_1 w=6 l=6                          $ shared twin coupling cap
xrfb  in    s1   VSS sky130_fd_pr__res_high_po w=0.35 l=20                   $ self-bias, pole far below f_vco
xmp1  s1    in   VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ shared twin size
xmn1  s1    in   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ shared twin size

* ----------------------------------------------------------------------------
* Squaring and drive
* ----------------------------------------------------------------------------

xmp2  s2    s1   VDD VDD sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ light load on first stage
xmn2  s2    s1   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ light load on first stage
xmp3  VCOD  s2   VDD VDD sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ drives divider clock tree
xmn3  VCOD  s2   VSS VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ drives divider clock tree

.ends div_buf
