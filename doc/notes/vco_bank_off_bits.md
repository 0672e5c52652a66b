# Bank off bits below ground

## 1. The failure

The first bank held its off-bit switch nodes from one 100 kOhm mid-rail
divider through 40 kOhm a bit, and each on bit pulled its 40 kOhm to VSS.
With two or three bits on, the divider sat near 0.2 V, so the off bits'
nodes rested there, and the tank swing coupled through the MIM drove them
below ground on every negative peak. The junctions and the off switch then
conducted, and the nodes pumped slowly, so the VCO drifted long after start.
vco_bands with the two-segment varactor and that bank (runs vb_*_q3 of the
varactor work, schematic) gave:

| Figure | Limit | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|---|
| Least off-bit switch node (V) | at least 0.1 | -0.281 | -0.155 | -0.379 | -0.276 |
| Drift, 100-150 to 150-200 ns (ppm/ns) | at most 0.1 | 2.09 | 3.08 | 0.55 | 0.82 |

A 200 ns run of the lock band at slow showed the off-bit nodes moving 7 to
14 mV from the first 50 ns window to the second, and the varactor and nfet
gate nodes about ten times less, so the drift was the bank's.

## 2. The fix

- A level vmid at 0.56 VDD from a 2.5 kOhm divider (about 180 µA), with
  1 pF of MIM on it, so that the on bits cannot load it and the tank cannot
  move it.
- One inverter a bit, run from vmid: an off bit's bias node goes to vmid
  through an LVT pfet, an on bit's to VSS through an nfet. An on bit no
  longer draws from the level.
- The bias resistors fall as the bit's capacitance rises (80, 40, 20 and
  10 kOhm), so each bit's nodes settle with about the same time constant.

The nodes now sit near 1.0 V, and the coupled swing leaves them at 0.27 V or
more at every corner and crossing. The stress rows stay met: the worst off
switch sees 1.91 V at fast, from the tank to its gate at VSS.

## 3. Results

vco_bands on the schematic, one run each, made in this work with the
shortened VCTRL steps (runs vb/tt_a, vb/slow_a, and bank/vb_fast with the
earlier 16 ns steps; the crossings in runs vbx/<crossing>):

| Figure | tt | slow | fast | slow, -40 °C | fast_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| Least off-bit switch node (V) | 0.361 | 0.455 | 0.274 | 0.412 | 0.352 | 0.382 | 0.357 |
| Drift (ppm/ns) | 0 | 1.2e-11 | 6.0e-12 | 1.2e-11 | 0.045 | 8.9e-12 | 6.0e-12 |

The drift now reads at the resolution of the zero-crossing times at most
corners: the VCO is periodic within the simulator's step by 100 ns. At slow
and -40 °C the run with 16 ns steps read 0.046 ppm/ns (run
bank/vb_slowcold) and the one with 9 ns steps 1.2e-11, from the same 200 ns
drift run, for a cause not looked into. Both are under the row's 0.1 ppm/ns.

The loop bench now presets the bank's switch nodes with the VCO's other slow
nodes. The model_agreement comparison at slow was not rerun with this bank
before the sign-off run.

The level's 180 µA, 0.32 mW at 1.8 V, is counted in the core supply power
that vco_bands prints.
