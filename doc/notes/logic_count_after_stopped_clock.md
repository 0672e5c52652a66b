# Band count carried over a stopped count clock

A band window whose CNT_CLK stopped with the gate open left the counter busy,
because its synchronised gate never fell. The search watchdog ended the
sequence with STUCK, as it should. After a RESTART the new search raised the
gate at once, and when CNT_CLK resumed the counter saw the gate still high and
went on from the old count. In the cocotb case count_clock_resumed_after_restart,
run on a copy with the fix taken out, the first window of the new search read
707 against 500.2 for band 8, and the search ended in band 9 with CAL_FAIL and
COUNT_MISS against band 6 (run logic/probe/no_drain, RTL on Icarus with the
loop model standing in for the analog, no schematic).

A search now opens its first window only once the synchronised busy flag is
low. The wait runs under the search watchdog, so a CNT_CLK that never resumes
still ends in STUCK. With the fix the same case reads every count within one of
the model's and ends in band 6 (run logic/final).
