* ============================================================================
* div16.spice  divide-by-16 with output retimed on VCOD
* ============================================================================

.subckt div16 VCOD DIV VDD VSS

* ----------------------------------------------------------------------------
* First TSPC divide-by-2
* ----------------------------------------------------------------------------

xma1  a1s   qa    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xma2  a1    VCOD  a1s  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xma3  a1    qa    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ weak, sets fast-corner hold
xma4  a2    VCOD  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge in half a period
xma5  a2    a1    a2s  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ evaluate stack
xma6  a2s   VCOD  VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ evaluate stack
xma7  qa    a2    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives feedback and buffer
xma8  qa    VCOD  a3s  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ output stack
xma9  a3s   a2    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ output stack

xmp10 clk2  qa    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clocks second stage
xmn10 clk2  qa    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clocks second stage

* ----------------------------------------------------------------------------
* Second TSPC divide-by-2
* ----------------------------------------------------------------------------

xmb1  b1s   qb    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xmb2  b1    clk2  b1s  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xmb3  b1    qb    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ weak, sets fast-corner hold
xmb4  b2    clk2  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge
xmb5  b2    b1    b2s  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ evaluate stack
xmb6  b2s   clk2  VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ evaluate stack
xmb7  qb    b2    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives feedback and buffer
xmb8  qb    clk2  b3s  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ output stack
xmb9  b3s   b2    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ output stack

xmp20 clk4  qb    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clocks two static flops
xmn20 clk4  qb    VSS  VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ clocks two static flops

* ----------------------------------------------------------------------------
* Static divide-by-4, two-bit Johnson counter
* ----------------------------------------------------------------------------

* Every one of the four states lies on the count cycle, so the counter starts from any power-up state.
xff1  clk4  q2b   VSS VSS VDD VDD q1   sky130_fd_sc_hd__dfxtp_1
xff2  clk4  q1    VSS VSS VDD VDD q2   sky130_fd_sc_hd__dfxtp_1
xinv1 q2    VSS   VSS VDD VDD q2b      sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Retiming flip-flops
* ----------------------------------------------------------------------------

* The static flops' clock-to-output delay moves by about 200 ps over the corners, more than a VCO
* period can absorb, so DIV is retimed on clk2 first and only then on VCOD.
xmm1  m1s   q2    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xmm2  m1    clk2  m1s  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xmm3  m1    q2    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ input latch pull-down
xmm4  m2    clk2  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge
xmm5  m2    m1    m2s  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast evaluate limits output dip
xmm6  m2s   clk2  VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast evaluate limits output dip
xmm7  qm    m2    VDD  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ restores the dip quickly
xmm8  qm    clk2  m3s  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78   $ weak, output dip stays shallow
xmm9  m3s   m2    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78  ps=1.78   $ weak, output dip stays shallow

xmr1  r1s   qm    VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xmr2  r1    VCOD  r1s  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ input latch pull-up
xmr3  r1    qm    VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ input latch pull-down
xmr4  r2    VCOD  VDD  VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ precharge
xmr5  r2    r1    r2s  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast evaluate limits output dip
xmr6  r2s   VCOD  VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast evaluate limits output dip
xmr7  qr    r2    VDD  VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ fast edge into buffer
xmr8  qr    VCOD  r3s  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ output stack
xmr9  r3s   r2    VSS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ output stack

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------

xmp30 DIV   qr    VDD  VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ PFD clock, count divider, wire
xmn30 DIV   qr    VSS  VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ PFD clock, count divider, wire

.ends div16
