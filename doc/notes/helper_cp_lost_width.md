# Helper pump loses the first 130 to 340 ps of each up pulse

The helper pump steers each current source between its switch to VCTRL and
a dump switch. The up source's dump goes to VSS and the down source's to
VDD, so while a pump is off its source node sits a threshold from that rail,
and each pulse must first carry the node across to VCTRL. The up source node
holds about 1 pF (the 672 um source and two 60 um switches), which takes
the first part of every up pulse. The down node swings less near VMID.

The model bench measures the charge of a 0.64 ns and a 1.64 ns pulse into
VCTRL held at 0.4, 0.9 and 1.4 V, and takes the width that each pump loses
as the short pulse's width less its charge over the current.

| Corner | Run                   | Up lost, 0.4 / 0.9 / 1.4 V | Down lost, 0.4 / 0.9 / 1.4 V |
|--------|-----------------------|----------------------------|------------------------------|
| tt     | model_tt1             | 110 / 132 / 241 ps         | 135 / 19 / 5 ps              |
| slow   | model_slow            | 160 / 182 / 338 ps         | 95 / 24 / 16 ps              |

A pulse check of helper_cp alone at tt with VCTRL at 0.9 V (run pulse_tt)
agrees: up pulses of 40 to 100 ps deliver nothing, 150 ps gives 23 fC and
250 ps gives 120 fC, against 0.79 mA times the width. Down pulses from
100 ps deliver 0.8 to 0.9 mA times their width. All figures come from the
schematic.

The PFD's flag passes narrow up pulses, so between the dead zone's edge and
about 160 ps beyond it the flag is set every cycle while the pump gives no
charge. In the loop model with the gains of run model_tt2 and the helper
offset taken at the sampler's zero, the lost width alone leaves 11 of 253
acquisitions stalled there for good, with FLL_EN high and SSPD_EN low; at
slow it raises the stalled cases from 137 to 284 of 299 (run model_slow2).
After a slip that delays the VCO by one period, the model at tt pulses the
helper for 124 reference periods in a row before it recovers, against 20
without the lost width, so the logic sees a loss of lock.

The fix belongs in helper_cp: the dump switches should drain to a node that
follows VCTRL (a unity-gain buffer of VCTRL, or VMID as a first step), so
that a source node keeps its level whichever switch carries the current.
It is not made here.

A later change holds each up pulse on for a fixed time after UPD falls,
which pays for the lost width at mid-window (see the note on the helper
window's attempts).
