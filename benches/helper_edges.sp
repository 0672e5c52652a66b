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

xrd1  db2  VSS VSS VDD VDD rd1  sky130_fd_sc_hd__inv_1
xrd2  rd1  VSS VSS VDD VDD rd2  sky130_fd_sc_hd__inv_1
xrdz  rd2  VSS VSS VDD VDD rdz  sky130_fd_sc_hd__inv_1
xrd3  rd2  VSS VSS VDD VDD rd3  sky130_fd_sc_hd__inv_1
xrd4  rd3  VSS VSS VDD VDD DIV  sky130_fd_sc_hd__inv_1
xrdx  rd3  VSS VSS VDD VDD rdx  sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* REFP carries its wire in pll_analog, and the replica's input the same, so
* that both replicas see one edge rate. DIV stands for pfd_dz's internal
* replica output and has no wire.
cw_refp  REFP  VSS  6f
cw_db2   db2   VSS  6f

.ends helper_edges
