# Tank devices past their rating with a bank bit off

An off bank bit held its switch nodes at VDD through 80 kOhm while its MIM
coupled about 0.8 of the tank swing onto them, and the varactor channel sat
at VDD under a gate at VCTRL. In the vco_bands deck at fast, band 0 and
VCTRL 0.3 V, the drain-to-gate voltage of the off switches reached 2.57 V and
the varactor oxide 2.11 V, against 1.95 V for these 1.8 V devices.

An off bit now holds its switch nodes at mid-rail from a res_high_po divider
inside cap_bank, and a small nfet per bit pulls them to VSS when the bit is
on. The varactor channel is biased at 0.91 VDD, and its bias resistors sit on
an n-well at VDD because the channel swings above VDD at fast. vco_bands
prints stress_v, the largest voltage across any two terminals of any device in
vco_core and cap_bank.

The first stress run of the new bench also counted the varactor channel
against VSS through the bias resistors' body, 2.27 V at fast. Those bodies now
go to VDD. The worst pair left is the gate of an on bit to VSS: the switch
couples the tank onto its gate, which the bench holds at VDD through 1 kOhm,
and the gate rises about 0.02 V over VDD. On the schematic vco_bands gives
1.82 V at tt, 1.73 V at slow and 1.91 V at fast, at VCTRL 1.4 V in bands 0 to
2. At slow with -40 C the worst pair is the nfet gate node to VSS, 1.76 V.

Below the VCTRL window the varactor oxide is stressed again. At fast with
VCTRL at 0 V the varactor channel reaches 2.24 V over its gate in band 0 and
2.20 V in band 15, because the channel sits at 0.91 VDD and carries about
two thirds of the tank swing. Inside the window, from 0.4 to 1.4 V, it stays
under the rating. The note on the varactor at the VCTRL rails gives the
repair, a channel bias held within about 1.4 V of VCTRL near the lower rail.
