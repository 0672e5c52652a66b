# Narrow helper pulses missed by the flag

On a hand bench of pfd_dz at fast, with FLAG_CLR pulsed every cycle and DIV
sliding by 4 ps a cycle, UPD and DND pulses up to 34 ps wide (runts peaking
at 1.0 to 1.24 V) did not set HELPER_FLAG. The stretcher's nfets hung on UPD
and DND, where the pump's drivers load the pulse and round it off. Widening
those nfets caught the runts but added enough load to raise the dead zone at
slow from 111 to 120 ps.

The stretcher now has its own inv_1 on each lead node (lupn, ldnn), so it
loads neither output and sees a sharper pulse than the pump. On the same
bench every cycle with a pulse at UPD or DND set the flag, as did runts that
peaked below VDD/2 at UPD, and no cycle without one did.

The figures come from hand benches of pfd_dz on the schematic and from the
dz bench at slow, run while the block was designed. The hand benches were
not kept in the repository.
