* ============================================================================
* loop_filter.spice  second-order passive filter with VMID preset
* ============================================================================

.subckt loop_filter VCTRL VCTRL_PRESET VMID VDD VSS

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------

* zero resistor
xr    VCTRL  zero   VSS        sky130_fd_pr__res_high_po w=2 l=23.4 $ 4 kOhm, wide for pump current

* C1, 35 pF, bottom plate on VSS
xc1a  zero   VSS               sky130_fd_pr__cap_mim_m3_1 w=66.5 l=66.5 $ 8.9 pF quarter of C1
xc1b  zero   VSS               sky130_fd_pr__cap_mim_m3_1 w=66.5 l=66.5 $ 8.9 pF quarter of C1
xc1c  zero   VSS               sky130_fd_pr__cap_mim_m3_1 w=66.5 l=66.5 $ 8.9 pF quarter of C1
xc1d  zero   VSS               sky130_fd_pr__cap_mim_m3_1 w=66.5 l=66.5 $ 8.9 pF quarter of C1

* C2, 2.5 pF
xc2   VCTRL  VSS               sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF ripple pole

* ----------------------------------------------------------------------------
* Preset switch
* ----------------------------------------------------------------------------

* complement
xpi   preset_b VCTRL_PRESET VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 $ minimum drive, static net
xni   preset_b VCTRL_PRESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum drive, static net

* The nfet is low-Vt so that the switch still conducts with both ends near
* VMID, where a standard-Vt pair is almost off. The 0.5 um length and the
* small width hold the off-state leakage at 125 C to a few picoamperes.
xtn   VCTRL  VCTRL_PRESET VMID VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts at mid-rail
xtp   VCTRL  preset_b     VMID VDD  sky130_fd_pr__pfet_01v8     w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ helps above VMID

.ends loop_filter
