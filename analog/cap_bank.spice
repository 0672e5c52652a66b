* ============================================================================
* cap_bank.spice  4-bit binary switched MIM bank
* ============================================================================

.subckt cap_bank BAND0 BAND1 BAND2 BAND3 TP TN VDD VSS

* ----------------------------------------------------------------------------
* Off-bit level
* ----------------------------------------------------------------------------

* An off bit holds its switch nodes at vmid, 0.56 VDD. The MIM couples up to
* 0.72 V of tank swing onto them, which leaves them between about 0.3 and
* 1.74 V at fast. Near ground they conduct on every negative peak and drift.
xrl1  VDD    vmid   VSS    sky130_fd_pr__res_high_po   w=0.35 l=4.3        $ 2.5 kOhm source, 180 uA
xrl2  vmid   VSS    VSS    sky130_fd_pr__res_high_po   w=0.35 l=5.7
xcl   vmid   VSS    sky130_fd_pr__cap_mim_m3_1  w=22   l=22                $ 1 pF

* ----------------------------------------------------------------------------
* Bit inverters
* ----------------------------------------------------------------------------

* Each inverter runs from vmid, so an on bit ties its bias node to VSS and
* draws nothing from the level. The pfets are LVT because vmid gives them
* under 0.95 V of gate drive: at ss and -40 C a standard pfet read 56 kOhm
* on, the LVT part 7 kOhm.
xlp0  bias0  BAND0  vmid   vmid sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58    $ under a tenth of the bias resistors
xln0  bias0  BAND0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xlp1  bias1  BAND1  vmid   vmid sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58
xln1  bias1  BAND1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xlp2  bias2  BAND2  vmid   vmid sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35       ad=2.32   as=2.32   pd=16.58  ps=16.58
xln2  bias2  BAND2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58
xlp3  bias3  BAND3  vmid   vmid sky130_fd_pr__pfet_01v8_lvt w=16   l=0.35       ad=4.64   as=4.64   pd=32.58  ps=32.58
xln3  bias3  BAND3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15       ad=0.29   as=0.29   pd=2.58   ps=2.58

* The bias resistors fall as the bit's capacitance rises, so every bit's
* nodes settle with about the same time constant, 19 ns at slow.

* Each switch node also has a shunt nfet to VSS. With the bit on it holds the
* nodes at VSS. Left to the bias resistors, they followed the tank's common
* mode and lifted the switch gate 0.1 V above VDD at fast.

* ----------------------------------------------------------------------------
* Bit 0, 28 fF differential
* ----------------------------------------------------------------------------
xc0p  TP     sp0    sky130_fd_pr__cap_mim_m3_1  w=5.7  l=5.7                $ 65 fF a half
xc0n  sn0    TN     sky130_fd_pr__cap_mim_m3_1  w=5.7  l=5.7
xs0   sp0    BAND0  sn0    VSS  sky130_fd_pr__nfet_01v8_lvt w=34   l=0.15 nf=6  ad=4.93   as=6.573  pd=35.74  ps=47.65   $ Q above 40 on at slow
xr0p  sp0    bias0  VSS    sky130_fd_pr__res_high_po   w=0.35 l=80         $ 80 kOhm
xr0n  sn0    bias0  VSS    sky130_fd_pr__res_high_po   w=0.35 l=80
xg0p  sp0    BAND0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58    $ an eighth of the switch
xg0n  sn0    BAND0  VSS    VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15       ad=1.16   as=1.16   pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* Bit 1, 55 fF differential
* ----------------------------------------------------------------------------
xc1p  TP     sp1    sky130_fd_pr__cap_mim_m3_1  w=11.4 l=5.7                $ 130 fF a half
xc1n  sn1    TN     sky130_fd_pr__cap_mim_m3_1  w=11.4 l=5.7
xs1   sp1    BAND1  sn1    VSS  sky130_fd_pr__nfet_01v8_lvt w=68   l=0.15 nf=12 ad=9.86   as=11.5   pd=71.48  ps=83.39   $ twice bit 0
xr1p  sp1    bias1  VSS    sky130_fd_pr__res_high_po   w=0.35 l=40         $ 40 kOhm
xr1n  sn1    bias1  VSS    sky130_fd_pr__res_high_po   w=0.35 l=40
xg1p  sp1    BAND1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58
xg1n  sn1    BAND1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=0.15       ad=2.32   as=2.32   pd=16.58  ps=16.58

* ----------------------------------------------------------------------------
* Bit 2, 110 fF differential
* ----------------------------------------------------------------------------
xc2p  TP     sp2    sky130_fd_pr__cap_mim_m3_1  w=11.4 l=11.4               $ 260 fF a half
xc2n  sn2    TN     sky130_fd_pr__cap_mim_m3_1  w=11.4 l=11.4
xs2   sp2    BAND2  sn2    VSS  sky130_fd_pr__nfet_01v8_lvt w=136  l=0.15 nf=24 ad=19.72  as=21.36  pd=142.96 ps=154.9   $ four times bit 0
xr2p  sp2    bias2  VSS    sky130_fd_pr__res_high_po   w=0.35 l=20         $ 20 kOhm
xr2n  sn2    bias2  VSS    sky130_fd_pr__res_high_po   w=0.35 l=20
xg2p  sp2    BAND2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=0.15       ad=4.64   as=4.64   pd=32.58  ps=32.58
xg2n  sn2    BAND2  VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=0.15       ad=4.64   as=4.64   pd=32.58  ps=32.58

* ----------------------------------------------------------------------------
* Bit 3, 220 fF differential
* ----------------------------------------------------------------------------
xc3p  TP     sp3    sky130_fd_pr__cap_mim_m3_1  w=22.8 l=11.4               $ 520 fF a half
xc3n  sn3    TN     sky130_fd_pr__cap_mim_m3_1  w=22.8 l=11.4
xs3   sp3    BAND3  sn3    VSS  sky130_fd_pr__nfet_01v8_lvt w=272  l=0.15 nf=48 ad=39.44  as=41.08  pd=285.92 ps=297.9   $ eight times bit 0
xr3p  sp3    bias3  VSS    sky130_fd_pr__res_high_po   w=0.35 l=10         $ 10 kOhm
xr3n  sn3    bias3  VSS    sky130_fd_pr__res_high_po   w=0.35 l=10
xg3p  sp3    BAND3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=32   l=0.15       ad=9.28   as=9.28   pd=64.58  ps=64.58
xg3n  sn3    BAND3  VSS    VSS  sky130_fd_pr__nfet_01v8     w=32   l=0.15       ad=9.28   as=9.28   pd=64.58  ps=64.58

.ends cap_bank
