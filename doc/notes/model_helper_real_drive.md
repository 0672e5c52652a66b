# Helper pump on the real drive: lost width at slow and idle power

Driven through pfd_dz with IB_CP from the bias block, the helper pump gives
the same currents as from ideal edges and sources, but loses 7 to 10 ps more
of every pulse and draws 1.86 mW when idle. Both findings come from the
schematic.

## 1. Lost up width at slow

At slow the up pump's lost width at the lock point's VCTRL (1.00 V, between
9.2 ps at 0.9 V and 124.6 ps at 1.4 V) is 31.9 ps on the real drive against
22.9 ps from ideal edges (runs new_model_slow and base_model_slow). In the
same run the sweep gave a least UPD pulse of 30.8 ps. A pulse between the
least pulse and the lost width sets the flag and delivers no charge, which
stalls the acquisition (the note on the helper pump's lost width): the model
left 155 of 299 start cases unlocked after 7.5 us, and lock_time read
7.5 us against 3.07 us before. A replay of the same waveforms with the lost
width of the ideal drive locked every case in 2.91 us (scratch replay of
new_model_slow).

The margin depends on the dead-zone fit of measure.deadzone, which was
changed during this work (its fit window went from 15 to 250 ps to 80 to
300 ps of pulse width). On the same design the new fit gives a least UPD
pulse of 44.9 ps and a dead zone of 47.2 ps at slow, and lock_time 3.07 us
with every case locked (run new_model_slow2). The stall is then 13 ps away.

The cause is the up pulse's stretch in helper_cp, which pays for the loss at
mid-window but falls 125 ps short at VCTRL 1.4 V at slow. The fix belongs in
helper_cp: a stretch that covers the loss up to the window's top at slow, or
dump switches that drain to a follower of VCTRL, and a row that holds the
lost width below the least pulse at every corner. It is not made here.

## 2. Idle power

With FLL_EN high and the PFD at its own lock point, pfd_dz draws 0.12 mW and
helper_cp 1.74 mW at tt, 1.86 mW together (run hp_tt2 of helper_pump), against
the 0.5 mW of the power budget. The helper pump steers its 0.8 mA between
VCTRL and its dump switches instead of turning it off, so it draws that
current in every cycle. The power budget must be restated from this figure,
or the pump's sources turned off while neither UPD nor DND is high.
