# Gated transconductor: tail switching and output steering

The first pump switched the pair's tail with PUMP. Its common node had to slew
about 0.6 V inside each pulse, which left gm at 0.065 mS and 7 fC of charge
at zero input. Switching the current source at the VDD side instead leaked
8.6 fC after every pulse from the source's gate capacitance.

The pair now runs all the time and PUMP with SSPD_EN only steer its output
between VCTRL and a dump node. A dump node at a fixed mid-rail level still
gave 1.5 to 2 fC a pulse, because the output jumped between the two levels, so
a follower with a 60 uA tail holds the dump node at VCTRL. The pump's gm is
0.21 mS at tt over +-50 mV (hand bench on the schematic).
