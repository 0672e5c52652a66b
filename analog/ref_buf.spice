* ============================================================================
* ref_buf.spice  AC-coupled self-biased reference input buffer
* ============================================================================

.subckt ref_buf REF_IN REFB VDD VSS

* ----------------------------------------------------------------------------
* Input coupling and self-biased stage
* ----------------------------------------------------------------------------

xcc  REF_IN in                       sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, large against the Miller input load
xrf  first  in     VSS               sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, high-pass corner far below 200 MHz

xp1  first  in     VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trip point near VDD/2
xn1  first  in     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point near VDD/2

* ----------------------------------------------------------------------------
* Gain and sharpening
* ----------------------------------------------------------------------------

xp2  second first  VDD   VDD  sky130_fd_pr__pfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ fanout of two
xn2  second first  VSS   VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ fanout of two

xp3  third  second VDD   VDD  sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout of three
xn3  third  second VSS   VSS  sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of three

xp4  REFB   third  VDD   VDD  sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ rising edge under 40 ps at slow
xn4  REFB   third  VSS   VSS  sky130_fd_pr__nfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ edge under 40 ps into 30 fF

.ends ref_buf
