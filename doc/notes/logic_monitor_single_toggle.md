# Reference monitor tripped by a single toggle at the lock ratio

The reference monitor first compared samples of one toggle of CLK_LOGIC/4
taken on CNT_CLK. In lock CNT_CLK is exactly half of CLK_LOGIC, so that toggle
changes once every CNT_CLK period at a fixed phase. Where its edges fall on the
sampling edge, a little jitter makes the samples skip or repeat a half period,
and runs of equal samples follow. In the cocotb case lock_at_exact_ratio, with
CNT_CLK rising 10 ns after a CLK_LOGIC rise and 3 ps of jitter, the monitor
tripped 17 times in 256 logic cycles and CLK_READY was low for 229 of them (run
logic/probe/one_toggle, RTL on Icarus with the loop model, no schematic).

The monitor now samples a two-bit Gray count, two toggles of CLK_LOGIC/4 in
quadrature. Only one bit can have its edges near the sampling edge, and the
other changes at every sample, so two samples in a row are never equal for a
CNT_CLK from 43 to 57 MHz at any phase. The same case then passes at fifteen
phases and jitter settings, and its latency is unchanged (run logic/final).
