# Dead zone wider than allowed at the slow corner

The dead zone is the delay of an RC pulse shrinker (res_high_po and MIM). The
dz bench on the schematic gives D = 83.7 ps at tt but 148.6 ps at slow, where
the idle margin is -9.8 ps, and about 53 to 63 ps at fast. The slow-to-fast
ratio of D is about 2.2, while the window of 70 to 110 ps allows 1.57. A
passive RC does not help, because res_high_po and MIM move the RC by 0.73 to
1.33 over the corners, about as much as gates do.

Not fixed. A dead zone set by half a VCO period, taking UPD against an early
DIV edge and DND against a late one retimed on the opposite VCOD edge, would
be nearly constant over the corners, but needs a VCOD input on pfd_dz. The
row helper_idle stays on the pending list at slow with its measured value.
