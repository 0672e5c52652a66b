# The model's acquisition timer ran on from the first acquisition

The RTL restarts its acquisition timer each time it enters ACQUIRE from
another state. The model's sequencer counted on from FLL_EN, so after more
than ACQUIRE_LIMIT_CYCLES in lock a loss of lock found the timer expired and
the model left ACQUIRE at once (to FAILED, with VCTRL preset), where the RTL
relocks. Any model figure after a loss of lock, and any sequence longer than
the first acquisition, could disagree with the RTL.

The model's sequencer now restarts its timer on the same condition as the RTL.
The cocotb case acquire_timer_after_long_lock runs the model's sequencer
beside the RTL on the same HELPER_FLAG from FLL_EN, holds lock for 3029 logic
cycles, and forces a loss of lock. With the timer restarted, the state and the
pins agreed at all 4043 compared cycles (run logic_final). With the timer left
running in a copy of the model, 145 cycles differed, from the loss of lock on
(run probe_old_timer). Both runs are RTL on Icarus with
the loop model, no schematic.
