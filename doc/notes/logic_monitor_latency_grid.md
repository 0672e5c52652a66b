# Monitor latency read off the simulator's grid

With the gains of the 4 MHz pump typed in, the logic bench failed
reference_stopped_in_lock and reference_returns (run lead/logic1, 2 of 24).
The hold came 83745 ps after the last CLK_LOGIC rise, against a bound of
83744.81 ps to the third CNT_CLK rise.

Cause. The harness schedules its clock edges at fractional picoseconds and
applies them at the nearest step of the simulator's 1 ps grid, but it kept
the fractional times. The hold asserts on the third CNT_CLK rise itself, so
the measured latency could exceed the unrounded bound by under 1 ps. The new
gains moved the lock by a fraction of a picosecond and exposed it.

Fix. The harness records the CLK_LOGIC and CNT_CLK rise times on the grid
where they are applied. The logic bench then gave 0 failures of 24 (run
lead/logic2). The RTL was not changed.
