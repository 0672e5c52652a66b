* ============================================================================
* helper_cp.spice  current-steering helper charge pump
* ============================================================================

.subckt helper_cp UPD DND FLL_EN IB_CP VCTRL VDD VSS

* ----------------------------------------------------------------------------
* Enable and switch drive
* ----------------------------------------------------------------------------

* Eight-drive stages behind the nand2_4 inputs drive the switch gates. Driven
* straight from nand2_4 the up switch's gate took 150 ps to fall, and the
* switch, whose source sits near 1.15 V with its body at VDD, conducts only in
* the last 0.3 V of that fall. Eight-drive inputs on UPD and DND widened the
* PFD's dead zone by 33 ps at tt.
xnup  UPD    FLL_EN VSS VSS VDD VDD upa    sky130_fd_sc_hd__nand2_4
xiua  upa    VSS    VSS VDD VDD upb        sky130_fd_sc_hd__inv_4
xius  ust    VSS    VSS VDD VDD usb        sky130_fd_sc_hd__inv_4
xiub  usb    VSS    VSS VDD VDD upn        sky130_fd_sc_hd__inv_8
xiup  upn    VSS    VSS VDD VDD upp        sky130_fd_sc_hd__inv_8
xndn  DND    FLL_EN VSS VSS VDD VDD dna    sky130_fd_sc_hd__nand2_4
xida  dna    VSS    VSS VDD VDD dnb        sky130_fd_sc_hd__inv_4
xids  dst    VSS    VSS VDD VDD dsb        sky130_fd_sc_hd__inv_4
xidb  dsb    VSS    VSS VDD VDD dnn        sky130_fd_sc_hd__inv_8
xidn  dnn    VSS    VSS VDD VDD dnp        sky130_fd_sc_hd__inv_8
xien  FLL_EN VSS    VSS VDD VDD enb        sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Pulse stretch
* ----------------------------------------------------------------------------

* Every up pulse is held on for a fixed time after UPD falls, to pay for the
* width that the up source loses while its node settles on the switch's
* level. The weak pfet's recovery tracks the loss, which is longest at slow.
* Down pulses get the same stretch, so that the down side passes pulses as
* narrow as the up side and the charge window stays centred.
xmst  ust    upb    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58    $ pulls ust low in a few ps
xmsr  ust    VSS    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.7  l=0.15       ad=0.203  as=0.203  pd=2.0  ps=2.0     $ weak, sets the stretch
xmdt  dst    dnb    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15       ad=0.58  as=0.58  pd=4.58   ps=4.58    $ as the up stretch
xmdr  dst    VSS    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.7  l=0.15       ad=0.203  as=0.203  pd=2.0  ps=2.0

* ----------------------------------------------------------------------------
* Bias mirrors
* ----------------------------------------------------------------------------

xmnd  IB_CP  IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8 w=4   l=0.5  nf=2   ad=0.58  as=1.16  pd=4.58   ps=9.16    $ 20 uA unit, 5 uA/um like the sink
xmnof IB_CP  enb    VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15        ad=0.29  as=0.29  pd=2.58   ps=2.58    $ holds mirrors off when disabled
xmnr  pg     IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8 w=8   l=0.5  nf=4   ad=1.16  as=1.74  pd=9.16   ps=13.74   $ x2, 40 uA into pfet diode
xmpd  pg     pg     VDD   VDD sky130_fd_pr__pfet_01v8 w=32  l=0.5  nf=8   ad=4.64  as=5.8   pd=34.32  ps=42.9    $ 1.25 uA/um, low overdrive
xmpof pg     FLL_EN VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15        ad=0.29  as=0.29  pd=2.58   ps=2.58    $ holds source off when disabled

* ----------------------------------------------------------------------------
* Current sources
* ----------------------------------------------------------------------------

* Both sources run at low current density because at the slow corner only about 0.25 V is
* left across the up source with VCTRL at 1.4 V.
xmps  ps     pg     VDD   VDD sky130_fd_pr__pfet_01v8 w=672 l=0.5  nf=168 ad=97.44 as=98.6  pd=720.72 ps=729.3   $ x21 of the diode, 0.8 mA after the switch drop
xmns  ns     IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5  nf=80  ad=23.2  as=23.78 pd=183.2  ps=187.78  $ x40 of the diode, 0.8 mA

* ----------------------------------------------------------------------------
* Dump node follower
* ----------------------------------------------------------------------------

* The idle source drains into a copy of VCTRL, so that its node starts a pulse
* near its on level. VMID is not used, because its divider cannot take 0.8 mA
* and the duty detector compares against it. The copy sits 0.1 V below VCTRL
* at mid-window and stops near 0.5 V and 1.1 V at the window's ends.
xmpb  a      pg     VDD   VDD sky130_fd_pr__pfet_01v8     w=32  l=0.5  nf=8   ad=4.64  as=5.8   pd=34.32  ps=42.9    $ copy of the diode, 40 uA
xmnb  b      IB_CP  VSS   VSS sky130_fd_pr__nfet_01v8     w=8   l=0.5  nf=4   ad=1.16  as=1.74  pd=9.16   ps=13.74   $ x2, 40 uA
xmpi  VSS    VCTRL  a     VDD sky130_fd_pr__pfet_01v8_lvt w=20  l=0.35 nf=4   ad=2.9   as=3.77  pd=22.32  ps=29.03   $ lifts a by one low threshold
xmni  VDD    VCTRL  b     VSS sky130_fd_pr__nfet_01v8_lvt w=8   l=0.15 nf=2   ad=1.16  as=2.32  pd=8.58   ps=17.16   $ drops b by one low threshold
xmno  VDD    a      dump  VSS sky130_fd_pr__nfet_01v8_lvt w=48  l=0.15 nf=12  ad=6.96  as=8.12  pd=50.32  ps=59.16   $ x6 of xmni, feeds the idle down source
xmpo  VSS    b      dump  VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=24  ad=17.4  as=18.27 pd=125.8  ps=132.06  $ x6 of xmpi, takes the idle up source
xcd   dump   VSS          sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                 $ holds dump through the first 100 ps of a pulse

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------

xmpu  VCTRL  upn    ps    VDD sky130_fd_pr__pfet_01v8 w=60  l=0.15 nf=12  ad=8.7   as=10.15 pd=63.48  ps=74.06   $ about 60 mV drop at slow, 0.8 mA
xmpx  dump   upp    ps    VDD sky130_fd_pr__pfet_01v8 w=60  l=0.15 nf=12  ad=8.7   as=10.15 pd=63.48  ps=74.06   $ matches up switch
xmnu  VCTRL  dnp    ns    VSS sky130_fd_pr__nfet_01v8 w=24  l=0.15 nf=6   ad=3.48  as=4.64  pd=25.74  ps=34.32   $ about 40 mV drop at slow, 0.8 mA
xmnx  dump   dnn    ns    VSS sky130_fd_pr__nfet_01v8 w=24  l=0.15 nf=6   ad=3.48  as=4.64  pd=25.74  ps=34.32   $ matches down switch

.ends helper_cp
