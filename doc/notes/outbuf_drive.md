# Output buffer bench driven from the VCO core

## Drive

The outbuf bench drove its tank source at a swing typed in from hand runs
(0.96 V peak differential at slow against the 0.83 V least swing that
vco_bands measures). Each sample now starts with a run of vco_loaded alone,
in the band nearest 3.2 GHz at a VCTRL of 0.9 V, and the tank source is set
to the peak swing and mean that this run reads on each side. The band search
and the step to the lock point's VCTRL are made by runs, and the reading
must lie within 10 MHz of 3.2 GHz (about 0.1 V of VCTRL). At tt, slow and
fast the band's frequency at 0.9 V was already within that, so one run was
enough.

The sine source is a stand-in for the VCO's waveform. VCO_P carries a second
harmonic of about 4 % of its fundamental, which the bias loop of out_buf
takes up with its duty, so only the peak swing and the mean are copied.

The nominal readings are listed below (schematic, runs final_tt, final_slow
and final_fast).

| Corner | Band | VCO at VMID | VCO_P swing | VCO_P mean | VCO_N swing | Differential swing |
|--------|------|-------------|-------------|------------|-------------|--------------------|
| tt     | 6    | 3.2027 GHz  | 0.710 V     | 1.037 V    | 0.584 V     | 1.294 V            |
| slow   | 2    | 3.1974 GHz  | 0.584 V     | 1.031 V    | 0.471 V     | 1.055 V            |
| fast   | 11   | 3.2001 GHz  | 0.818 V     | 1.068 V    | 0.691 V     | 1.508 V            |

## Settling of the VCO reading

Kicked about its still operating point, the tank's mean rose by about
0.14 V as the swing grew. That step passed through the coupling caps onto
the nfet gate, the varactor channels and the bank nodes, and the swing then
crept by 1.8 % over 40 ns at tt and was still moving at slow after 35 ns.
The kick is now centred on each side's swinging mean (the start values at
tt, slow and fast come from these runs, and each later run starts on the
means of the run before). The swing then settles within a few ns, and the
bench reads it from 4 to 7 ns. A reading counts as settled when the swing
of each side over the two halves of that window agrees within 0.5 % and the
means within 2 mV. The halves differed by 0.07 % at tt, 0.30 % at slow and
0.03 % at fast. The bench fails where no settled reading is found, or where
the VCO does not oscillate.

The figures do not hang on this tolerance. At tt the untrimmed duty moved by
0.2 % for 36 % more swing. With the swing at slow scaled to 0.83 V peak
differential, the nominal sample read 50.59 % untrimmed and 49.86 % trimmed
at code 28, against 50.53 % and 49.88 % at the measured swing (hand run
least_slow).

## Tank source under load

The Norton tank of Q = 10 is pulled off resonance by the coupling caps of
out_buf and its swing detector, the sampler and div_buf. At tt it gave
VCO_P 16 % less swing than its nominal value, so the earlier bench drove the
buffer about 16 % below its typed table as well. Each side's source current
is now the VCO's swing over the loaded tank's gain (0.841, 0.816 and 0.859
on VCO_P at tt, slow and fast), and the untrimmed duty run checks the swing
at both tank nodes. Where it is off by more than 0.5 %, the source is scaled
and that run repeated, up to three times. The loaded tank's gain rises a
little with its swing, so a correction from a first run at the unloaded
setting left 0.4 % of error.

## Results

The nominal figures on the real drive are listed below (schematic, runs
final_tt, final_slow and final_fast).

| Corner | Untrimmed duty | Trimmed duty | Code | Idle edges |
|--------|----------------|--------------|------|------------|
| tt     | 49.30 %        | 49.96 %      | 36   | 0          |
| slow   | 50.53 %        | 49.88 %      | 28   | 0          |
| fast   | 49.28 %        | 50.02 %      | 36   | 0          |

The SAR decisions at tt are the recorded ones. Three mismatch samples at
fast read 48.80 to 49.33 % untrimmed and 50.08 to 50.17 % trimmed, and three
at slow 50.18 to 50.72 % and 49.87 to 50.04 %, all with no idle edges and
one VCO run each (runs final_s3_fast and final_s3_slow). The VCO reading's
halves differed by 0.31 % in every slow sample.

## Cost

Every run of the trim session still found its operating point by gmin
stepping (19 of 22 runs in the nominal sample at each corner), about 0.5 s
each. A first session now runs one step of the untrimmed code and lists the
nodes, and the trim session's deck sets every node by a .nodeset whose value
is passed by alterparam. The buffer's nodes take the operating point of the
last duty run or of the last run at the same code, and the detector's nodes
that of the last run with the same CHOP and latch state. Newton then
converges at once at tt and slow, and at fast two or three runs a sample
still step gmin. The idle run stops the drive after 16 VCO periods instead
of 32 and counts from 15 to 25 ns, still 10 to 20 ns after the stop.

Shorter duty runs were rejected. At tt, code 20 read 47.44 % over 9 to 14 ns
against 47.28 % settled, nearly a trim step, and the 13 to 18 ns window
already reads 0.02 to 0.07 % high.

The table gives the CPU seconds of a sample, old bench and new, run back to
back on the same headers (runs abq_* and abf_*).

| Sample         | Old bench | New bench, with its VCO run |
|----------------|-----------|-----------------------------|
| tt nominal     | 37.0      | 29.2                        |
| slow nominal   | 36.3      | 28.9                        |
| fast nominal   | 39.3      | 35.0                        |
| fast sample 1  | 52.4      | 43.6                        |
| fast sample 3  | 57.0      | 43.4                        |

The new bench costs about 0.8 of the old, so the 47 CPU minutes of the
second CI run over 60 samples should fall to about 38.
