* ============================================================================
* duty_det.spice  averaged duty detector with chopped clocked comparator
* ============================================================================

.subckt duty_det CLK_OUT CHOP CLK_LOGIC IB_CMP VMID DUTY_CMP VDD VSS

* ----------------------------------------------------------------------------
* Two-pole average of CLK_OUT
* ----------------------------------------------------------------------------

* The second pole is needed because CLK_LOGIC is locked to CLK_OUT. The
* comparator would sample the first pole's ripple at a fixed phase and read
* it as an offset that chopping cannot remove. The second pole is kept short
* so that the average settles well within one SAR step.
xra   CLK_OUT ripple VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kOhm, light load on CLK_OUT
xca   ripple  VSS        sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 62 ns first pole
xrb   ripple  average VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm
xcb   average VSS        sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 20 ns second pole

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------

xpcb  chop_b  CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ static control
xncb  chop_b  CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control

* The switches carry no current once settled, so small devices suffice. The
* nfets are low-Vt so that each gate still conducts near VDD/2, where a
* standard-Vt pair is almost off.
* CHOP low: average to the positive input
xna1  average chop_b plus  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch
xpa1  average CHOP   plus  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch
xnm1  VMID    chop_b minus VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch
xpm1  VMID    CHOP   minus VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch

* CHOP high: average to the negative input
xna2  average CHOP   minus VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch
xpa2  average chop_b minus VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch
xnm2  VMID    CHOP   plus  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch
xpm2  VMID    chop_b plus  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static switch

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------

xnib  IB_CMP  IB_CMP VSS   VSS sky130_fd_pr__nfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bias receiver, low Vdsat
xnt   tail    IB_CMP VSS   VSS sky130_fd_pr__nfet_01v8     w=4 l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA tail, 1:1
xnp   pre_n   plus   tail  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps the tail saturated
xnn   pre_p   minus  tail  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps the tail saturated
xrlp  VDD     pre_n  VSS       sky130_fd_pr__res_high_po w=0.35 l=40                                $ 40 kOhm load
xrln  VDD     pre_p  VSS       sky130_fd_pr__res_high_po w=0.35 l=40                                $ 40 kOhm load

* ----------------------------------------------------------------------------
* Clocked latch
* ----------------------------------------------------------------------------

xnlt  ltail   CLK_LOGIC VSS   VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast evaluation
xnl1  dp      pre_p     ltail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch input pair
xnl2  dn      pre_n     ltail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch input pair
xnx1  out_n   out_p     dp    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xnx2  out_p   out_n     dn    VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xpx1  out_n   out_p     VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
xpx2  out_p   out_n     VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration

* reset while CLK_LOGIC is low
xpr1  out_n   CLK_LOGIC VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xpr2  out_p   CLK_LOGIC VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xpr3  dp      CLK_LOGIC VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
xpr4  dn      CLK_LOGIC VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge

* ----------------------------------------------------------------------------
* Set-reset latch
* ----------------------------------------------------------------------------

* The clocked latch drives only these matched inverters. A set-reset latch
* connected straight to out_n and out_p loaded them according to its own
* state and held the previous decision against 2 mV at the input.
xpi1  set     out_n  VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ isolating inverter
xni1  set     out_n  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ isolating inverter
xpi2  reset   out_p  VDD   VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ isolating inverter
xni2  reset   out_p  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ isolating inverter

* cross-coupled NOR pair
xps1  sa      reset  VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ NOR stack
xps2  above   below  sa    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ NOR stack
xns1  above   reset  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
xns2  above   below  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
xpb1  sb      set    VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ NOR stack
xpb2  below   above  sb    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ NOR stack
xnb1  below   set    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
xnb2  below   above  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down

* ----------------------------------------------------------------------------
* Output sense swap
* ----------------------------------------------------------------------------

* The output is swapped together with the inputs, so DUTY_CMP high always
* means a duty above 50 %. The SAR logic then needs no knowledge of CHOP,
* and a mix-up of the chop phase cannot invert its search.
xnq1  select  chop_b below VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CHOP low: not above
xpq1  select  CHOP   below VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ CHOP low: not above
xnq2  select  CHOP   above VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CHOP high: above
xpq2  select  chop_b above VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ CHOP high: above

xpo   DUTY_CMP select VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the synchroniser
xno   DUTY_CMP select VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the synchroniser

.ends duty_det
