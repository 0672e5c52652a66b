# Dead zone wider than allowed at the slow corner

The first sign-off run gave a helper idle margin of -9.8 ps at slow, where
the dead zone of the RC pulse shrinker reached 148.6 ps (83.7 ps at tt,
57.1 ps at fast). Most of that dead zone was gate delay, not RC. A hand
bench of pfd_dz alone gave 90 ps at tt, and still 69 ps with the MIM
removed, because the shrinker's rising and falling paths went through
different gates and a slow RC ramp. Gate delay moves by a factor of about
2.6 between fast and slow.

The shrinker was replaced by two tri-state detectors. One compares a late
copy of REFP with an early copy of DIV and drives UPD, and the other compares
an early REFP with a late DIV and drives DND. Each late copy passes through
the same inverter pair as the early one, with an RC between the inverters,
so the dead zone is set by that RC delay (about 50 ps at tt) and the
narrowest pulse that the lead gates pass. It now spans 55 to 111 ps.

The first version of the new PFD moved the lock offset to +21, +41 and
+47 ps at fast, tt and slow, because the replica's last inverter now drives
two copy buffers instead of one flip-flop clock. The replica was cut from six
inverters to four, with one more inverter input as load on the third, which
brought the offset within 2 ps at tt and slow.

The figures come from the dz bench on the schematic, run with `signoff sim`
at each corner while the block was designed, and from hand benches of
pfd_dz alone that were not kept in the repository.
