# A parked acquisition ended in CAL_FAIL on a valid reference

HELPER_FLAG trips 12 to 23 ps of helper error before the helper's first pump
pulse (note "The helper's flag trips ahead of the pump, and acquisitions park
there"). An acquisition that ends inside that band keeps every lock window
flagged and moves no charge, so the sequencer never handed over. After
ACQUIRE_LIMIT_CYCLES it searched again, came back to the same band from VMID,
and a second park ended in FAILED with CAL_FAIL, which is kept for a
reference outside every band. The model's sequences stopped at 7.5 µs and no
cocotb case parked, so no bench saw it.

The first expiry of the acquisition bound in ACQUIRE now hands over to SETTLE
and starts a second bound. LOCKED still needs quiet windows, so the forced
handover cannot lock the loop anywhere the helper would not. The cocotb case
parked_helper_locks sets the helper's error to 93.7 ps after the band search,
on frequency, in the typical set's band of 71.7 to 115.6 ps: all 3998 periods
up to the handover were flagged with no pulse, SSPD_EN rose 2000 logic cycles
after FLL_EN, and CLK_READY followed without CAL_FAIL (run logic_final). On the
RTL before the change SSPD_EN had not risen 4000 cycles after FLL_EN (run
probe_old_rtl). Both runs are RTL on Icarus with the loop model, no schematic.

The model's sequences now run to the sequencer's whole bound, count CAL_FAIL as
a failed sequence, and start one acquisition parked on each side that has such
a band. On `params.typical()` in band 6 the parked start at +93.7 ps handed
over at the first expiry and locked 20.83 µs after FLL_EN, and none of the 27
sequences failed (model alone, not a model bench run). The forced handover
costs 20 µs of lock time, so the lock-time row still needs the flag and the
pump to see the same pulse.
