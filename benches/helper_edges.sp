* ============================================================================
* helper_edges.sp  REFP and DIV edges for the helper PFD
* ============================================================================

* DIV passes through a copy of pfd_dz's REFP replica, so equal source edges
* put the PFD at its own lock point at every corner, and a source spacing s
* is a helper error of s. Both paths start with the same buffer, and each
* output drives the input load of one pfd_dz.

.subckt helper_edges REF_SRC DIV_SRC REFP DIV VDD VSS

* ----------------------------------------------------------------------------
* Gate edges from the sources
* ----------------------------------------------------------------------------

xrb1  REF_SRC VSS VSS VDD VDD rb1  sky130_fd_sc_hd__inv_2
xrb2  rb1     VSS VSS VDD VDD REFP sky130_fd_sc_hd__inv_4
xdb1  DIV_SRC VSS VSS VDD VDD db1  sky130_fd_sc_hd__inv_2
xdb2  db1     VSS VSS VDD VDD db2  sky130_fd_sc_hd__inv_4

* ----------------------------------------------------------------------------
* Replica of pfd_dz's REFP delay, loads included
* ----------------------------------------------------------------------------

xrd1n rd1 db2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd1p rd1 db2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz1n rdo1 rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrz1p rdo1 rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2n rd2 rd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd2p rd2 rd1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz2n rdo2 rd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrz2p rdo2 rd2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz4n rdo4 rd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrz4p rdo4 rd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd3n rd3 rd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd3p rd3 rd2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrz3n rdo3 rd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrz3p rdo3 rd3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd4n DIV rd3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xrd4p DIV rd3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* REFP carries its wire in pll_analog, and the replica's input the same, so
* that both replicas see one edge rate. DIV stands for pfd_dz's internal
* replica output and has no wire.
cw_refp  REFP  VSS  6f
cw_db2   db2   VSS  6f

.ends helper_edges
