# Helper pump currents unequal and sagging at the window's top

The first helper pump gave 0.69 mA up and 0.89 mA down at VCTRL = 0.9 V, from
the drop across the steering switches and channel-length modulation in the
mirrors. After the mirror ratios were set, a DC sweep of the block found the
down current at 0.67 to 0.71 mA at every corner and the up current falling to
0.70 mA at VCTRL = 1.4 V at slow (0.53 mA at 1.5 V). The up switch needed
1.2 V of gate drive at slow to carry the current, which left the pfet source
out of saturation at the top of the window.

The switches were widened three times (pfet 60 um, nfet 24 um), the drivers
became nand2_4 and inv_4, and both current sources now run at a lower current
density (pfet 672 um from a 32 um diode, nfet 160 um from a 4 um diode). Up
and down currents now stay within 0.74 to 0.83 mA over VCTRL 0.4 to 1.4 V at
tt, slow and fast, with IB_CP at 20 uA.

The figures come from a DC hand bench of helper_cp on the schematic, which
was not kept in the repository.
