# Bank bit Q too low at the slow corner

The first bank had a 12 um LVT switch on the LSB. Its on-resistance at ss,
1.71 V and 125 °C gave a bit Q of 18 to 20 at 3.2 GHz (33 at tt), against the
target of 40.

The switches were widened 2.8 times (34 um on the LSB, binary above it). Bit Q
is now 39 to 42 at slow and 75 to 108 at tt, from AC runs of the bank alone on
the schematic.
