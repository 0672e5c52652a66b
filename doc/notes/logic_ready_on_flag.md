# CLK_READY held until the window's verdict

In lock the sequencer cleared CLK_READY only when a window was judged flagged,
one cycle after the window ended. A slip early in a window therefore left
CLK_READY high for up to a whole window (16 logic cycles, 32 reference
periods) and the synchroniser, while the converter's clock was a VCO period off
and still moving. In the cocotb case ready_latency_across_window, run on the
RTL before the change, CLK_READY fell 42.5 to 157.5 ns after HELPER_FLAG, and
after a slip in the first reference periods of a window it was still high when
the case stopped waiting at 160 ns (run probe_old_rtl, RTL on Icarus with the
loop model, no schematic).

The synchronised flag now clears CLK_READY on the next edge, and the window
count still decides a loss of lock. CLK_READY falls on the third CLK_LOGIC
rise after HELPER_FLAG, and returns as before, after the next window judged
quiet. The same case measured 22.5 or 27.5 ns for all 64 slips, one each way
in each reference period of a window (run logic_final). The model's sequencer
makes the same drop.
