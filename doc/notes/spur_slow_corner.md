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
