# Helper pump dump node and switch drive

The helper pump lost the first 110 to 340 ps of each up pulse (see the note on
the helper pump's lost width). Two changes were made to helper_cp, one at a
time, and each was checked with the pulse deck of the model helper, the model
bench and the dz bench. All figures come from the schematic.

## First attempt, dump node following VCTRL

The dump switches drained to VSS (up) and VDD (down). They now drain to a
local node held by a class-AB follower of VCTRL. Low-threshold followers lift
and drop VCTRL by one threshold, and a second pair at six times the width
drives the dump node, with a 0.8 pF cap to hold it while the follower catches
up. The follower's bias copies the pump's own mirrors, so it is off with
FLL_EN low. VMID from the bias block was not used. Its divider has about
10 kΩ of source resistance with 1.6 pF, so one up pulse of 1 ns would pull it
by 0.5 V, and the duty detector compares against it.

The follower's idle level is 0.53, 0.79 and 1.12 V at VCTRL 0.4, 0.9 and
1.4 V. It clips at the top because its nfet side needs VCTRL plus two
thresholds. The up source node sits at 1.12 to 1.26 V whatever the dump
node does, since the up switch's gate is at 0 V and its threshold, with the
body at VDD, is near 0.9 V. The dump node therefore only helps the up pump
at the top of the window.

## Second attempt, eight-drive switch gates

The pulse deck showed the cause of most of the loss at mid-window. The gate
of the up switch, driven straight from nand2_4, took 150 ps to fall, and the
switch conducts only in the last 0.3 V of that fall. A 190 ps pulse thus
gave about 95 ps of current. An inv_4 and an inv_8 now follow each nand2_4,
and a second inv_8 drives the dump switch. Using nand2_8 at the input instead
widened the PFD's dead zone from 75 to 108 ps at tt (run dz2_tt), because
UPD and DND are weak, so the nand2_4 inputs were kept.

## Results

Lost widths at VCTRL 0.4, 0.9 and 1.4 V and loop results from the model bench.

| Corner | Run     | Change   | Up lost, ps   | Down lost, ps   | Unlocked starts | lock_time_us |
|--------|---------|----------|---------------|-----------------|-----------------|--------------|
| tt     | m0_tt   | none     | 110 / 132 / 241 | 135 / 19 / 5  | 119 of 253      | 7.5          |
| tt     | m1_tt   | first    | 79 / 99 / 175 | -32 / -30 / -9  | 104 of 253      | 7.5          |
| tt     | m2_tt   | second   | 37 / 60 / 140 | -50 / -39 / -15 | 86 of 253       | 7.5          |
| slow   | m0_slow | none     | 160 / 182 / 338 | 95 / 24 / 16  | 285 of 299      | 7.5          |
| slow   | m1_slow | first    | 136 / 159 / 298 | 9 / 0 / 9     | 283 of 299      | 7.5          |
| slow   | m2_slow | second   | 67 / 94 / 204 | -37 / -31 / -11 | 286 of 299      | 7.5          |

Runs m0_tt and m0_slow are the unchanged design with the same bench. In all
six runs the bench's own dead zone, helper offset and idle margin stayed within
0.3 ps of the unchanged design (idle margin 11.5 ps at tt, -17.5 ps at slow).

A negative lost width means the pulse gives more charge than its width times
the current, from the switch's gate charge and the source node's discharge.

The dz bench, rows dead_zone and helper_idle. The runs marked before were
made by the detector helper with the same PFD, divider and pulser netlists.

| Corner | Run                  | D, ps  | o, ps  | Idle margin, ps | Least pulse, ps |
|--------|----------------------|--------|--------|-----------------|-----------------|
| tt     | before, dz_tt        | 75.43  | -2.01  | 73.43           | 0.96            |
| tt     | first, dz1_tt        | 75.29  | -2.10  | 73.18           | 43.78           |
| tt     | second, dz3_tt       | 76.15  | -2.43  | 73.72           | 42.23           |
| slow   | before, dz_slow      | 112.70 | 0.12   | 43.43           | 14.65           |
| slow   | second, dz3_slow     | 117.87 | 0.51   | 37.87           | 10.26           |
| fast   | before, dz_fast      | 55.58  | -13.97 | 41.61           | 54.70           |
| fast   | second, dz3_fast     | 55.47  | -13.80 | 41.67           | 52.92           |

The helper_pump bench at tt is unchanged (0.756 to 0.807 mA over VCTRL 0.4
to 1.4 V, 1.4 pA idle leak), since neither change is in the DC path.

## What is left

The lock_time row still misses at tt and slow. The up pump still loses 60 ps
at mid-window at tt and 94 ps at slow, and 140 to 204 ps at 1.4 V where the
follower clips. At slow the unlocked count did not move, which points at the
helper's centre and quiet zone (see the notes on the helper's offset at the
pump's zero and on its quiet zone) rather than at the pump. At slow the dz
bench's dead zone grew by 5 ps and the idle margin fell by 5.6 ps with the
second change. The helper's centre was not moved.
