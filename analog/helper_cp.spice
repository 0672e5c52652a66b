* ============================================================================
* helper_cp.spice  current-steering helper charge pump
* ============================================================================

.subckt helper_cp UPD DND FLL_EN IB_CP VCTRL VDD VSS

* ----------------------------------------------------------------------------
* Enable and switch drive
* ----------------------------------------------------------------------------

xnup  UPD    FLL_EN VSS VSS VDD VDD upn    sky130_fd_sc_hd__nand2_2
xiup  upn    VSS    VSS VDD VDD upp        sky130_fd_sc_hd__inv_2
xndn  DND    FLL_EN VSS VSS VDD VDD dnn    sky130_fd_sc_hd__nand2_2
xidn  dnn    VSS    VSS VDD VDD dnp        sky130_fd_sc_hd__inv_2
xien  FLL_EN VSS    VSS VDD VDD enb        sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------

xmnd  IB_CP  IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5         ad=0.58  as=0.58  pd=4.58   ps=4.58    $ unit finger, 20 uA
xmnof IB_CP  enb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15        ad=0.29  as=0.29  pd=2.58   ps=2.58    $ holds mirrors off when disabled
xmnr  pg     IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  nf=2   ad=0.58  as=1.16  pd=4.58   ps=9.16    $ x2, 40 uA into pfet diode
xmpd  pg     pg     VDD   VDD sky130_fd_pr__pfet_01v8 w=16  l=0.5  nf=4   ad=2.32  as=3.48  pd=17.16  ps=25.74   $ low overdrive for 1.5 V compliance
xmpof pg     FLL_EN VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15        ad=0.29  as=0.29  pd=2.58   ps=2.58    $ holds source off when disabled

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------

xmps  ps     pg     VDD   VDD sky130_fd_pr__pfet_01v8 w=376 l=0.5  nf=94  ad=54.52 as=55.68 pd=403.26 ps=411.84  $ x23.5, switch drop lowers its current
xmns  ns     IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8 w=72  l=0.5  nf=36  ad=10.44 as=11.02 pd=82.44  ps=87.02   $ x36, drain sits above diode

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

xmpu  VCTRL  upn    ps    VDD sky130_fd_pr__pfet_01v8 w=20  l=0.15        ad=5.8   as=5.8   pd=40.58  ps=40.58   $ 50 mV drop at 0.8 mA
xmpx  VSS    upp    ps    VDD sky130_fd_pr__pfet_01v8 w=20  l=0.15        ad=5.8   as=5.8   pd=40.58  ps=40.58   $ matches up switch
xmnu  VCTRL  dnp    ns    VSS sky130_fd_pr__nfet_01v8 w=10  l=0.15        ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 30 mV drop at 0.8 mA
xmnx  VDD    dnn    ns    VSS sky130_fd_pr__nfet_01v8 w=10  l=0.15        ad=2.9   as=2.9   pd=20.58  ps=20.58   $ matches down switch

.ends helper_cp
