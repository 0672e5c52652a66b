# Band count carried over a restart

A restart written to CONTROL in the middle of a count window started the new
search at once. The first version dropped the window gate for one logic cycle
and raised it again for the first window of the new search. CNT_CLK did not see
so short a low, so the counter never cleared, and the first count of the new
search went on from the old window: 569 against 521 for band 8 in the cocotb
case restart_during_search, with the loop model standing in for the analog.
The search still ended in the right band in that run, but a count off by 57
could send it to the wrong half of the range.

The search now lets a window in flight run to its end and discards its count,
then opens the first window of the new search. A manual band written during a
window takes effect at once and the old window ends without a count. The same
case now gives counts within one of the model's for every window after the
restart.

The figures come from the logic bench run by hand on Icarus, with a simplified
stand-in for the loop model.
