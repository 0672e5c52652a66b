# Reference spur above its limit at the slow corner

The spur bench reads -50.3 dBc at tt and -49.9 dBc at fast from the VCO's
zero-crossing times, but -40.9 dBc at the slow corner, against the limit of
-45 dBc. The VCTRL ripple times the measured gain gives -90 to -93 dBc, so
the spur does not come through the control voltage but from the tank itself,
from the sampler's switching.

At slow the strobe is 407 ps wide instead of one VCO period (312.5 ps), and
the dummy's strobe rises 18 ps after the main sampler holds, so for part of
each cycle neither or both samplers load the tank, and the gate edges inject
charge into it. Not fixed yet. The strobe width needs to track the VCO period
over the corners, and the main and dummy transitions need to be aligned. The
row reference_spur stays on the pending list with its measured value.

The figures come from the spur bench on the schematic in the sign-off run.

Each dummy device now takes its gate from the main gate node of the other
device type, so the dummy starts to track on the edge that ends the main
track at every corner. The spur bench on the schematic then read -51.7 dBc at
tt and -43.3 dBc at slow (VCTRL ripple -88.4 and -67.1 dBc). Neither run had
settled: the slow run's phase still moved by tens of ps in its last cycles,
so its figure mixes the loop's acquisition with the sampler's disturbance.
A further term is not removed by the change. Where the strobe is not one VCO
period wide, the dummy reconnects at the zero crossing with its node still
at the tank voltage of one strobe width earlier, and the charge it shares
kicks the tank where it is most sensitive. The row stays on the pending list.

The spur bench now runs as the loop bench does, from its settled presets,
with SSPD_EN and FLL_EN high as pll_ctrl holds them in lock and the helper
idle, and reads the last 20 reference cycles once they have stayed within
1 ps. A run that does not settle is an error. On the schematic with the
shared dummy gates it read -48.4 dBc at slow, -51.4 dBc at tt and -46.6 dBc
at fast from the VCO's crossings (VCTRL ripple -82.9, -82.2 and -107.8 dBc),
so the row is met at every corner and the remaining term above was not
needed. With the dummy sampler removed (the fault patch), the same bench
read -36.5 dBc at slow.
