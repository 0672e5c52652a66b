# Pump balance at the ends of the VCTRL window

The first gm pump put the output of its input pair straight onto VCTRL and
held the dump node with an nfet-input follower. Near the bottom of the VCTRL
window the pair's output transistor left saturation, and the follower's tail
ran out of headroom, so the dump node sat well above VCTRL. The table below
gives the net output current at zero input and the dump node's error against
VCTRL, from a DC hand deck of the pump alone with PUMP high, on the schematic.

| Corner | Current at 0.4 V | Current at 0.9 V | Dump error at 0.4 V | Dump error at 1.4 V |
|---|---|---|---|---|
| tt   | 3.4 uA | 0.7 uA | +160 mV | -34 mV |
| slow | 3.2 uA | 0.5 uA | +138 mV | -79 mV |
| fast | 4.2 uA | 1.2 uA | +180 mV | -17 mV |

Each pulse then carried a few fC of charge that did not depend on the input,
and the offset deck's lock point moved by several ps between mid-rail and
the window's ends.

The pair now works into diode loads, and its two drain currents are mirrored
onto the output, one through a pfet and one through an nfet, so the pair's
headroom no longer depends on VCTRL. The dump follower has an nfet pair for
the top of the window and a pfet pair for the bottom, and each pair drives
the dump with both of its drain currents. The same hand deck gives at most
1.1 uA at 0.4 V and 2.0 uA at 1.4 V, and a dump error within 35 mV, at every
corner. The offset bench now measures at 0.4, 0.9 and 1.4 V.
