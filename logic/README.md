# pll_ctrl

pll_ctrl is the control logic of todsspll. It runs on CLK_LOGIC, the reference
divided by two (100 MHz), and brings the loop from reset to a locked, trimmed
clock: it waits for the bias and the VCO to start, searches the 16 bands for
the one nearest the target by counting CNT_CLK, hands the loop from the
frequency-locked helper to the sub-sampler, watches HELPER_FLAG for lock, slips
and loss of lock, and trims the output duty cycle with a chopped SAR. CLK_READY
tells the converter that the clock is locked and trimmed. A reference monitor
clocked by CNT_CLK holds the sequencer in reset when the reference stops.

The logic is synthesisable SystemVerilog, one module a file. Its constants are
in `pll_ctrl_pkg.sv`, which the loop model reads as well. The modules are listed
below.

| Module | Function |
|---|---|
| pll_ctrl | top level |
| pll_ctrl_seq | start-up, acquisition, handover and lock sequencer, status flags |
| pll_ctrl_search | binary band search and the count window handshake |
| pll_ctrl_count | band counter, clocked by CNT_CLK |
| pll_ctrl_refmon | reference monitor, clocked by CNT_CLK, and its hold of the sequencer |
| pll_ctrl_lock | lock-detection windows, FLAG_CLR and the window verdicts |
| pll_ctrl_sar | duty SAR, CHOP low then high |
| pll_ctrl_regs | register block |
| pll_ctrl_sync | two-stage synchroniser |

## 1. Ports

The table below lists the ports of pll_ctrl.

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| CLK_LOGIC | in | | logic clock, f_ref/2 |
| RST_N | in | async | reset, active low, asserted at once and released through a two-stage synchroniser |
| CNT_CLK | in | own clock | f_vco/64, clocks the band counter and the reference monitor |
| HELPER_FLAG | in | async | sticky helper activity flag, two-stage synchroniser |
| DUTY_CMP | in | async | high when the duty cycle of CLK_OUT is above 50 %, two-stage synchroniser |
| ADDR[2:0], WDATA[7:0], WE | in | CLK_LOGIC | register bus |
| RDATA[7:0] | out | CLK_LOGIC | read data, one cycle after ADDR |
| BAND[3:0] | out | CLK_LOGIC | capacitor bank code, frequency falls as it rises |
| TRIM[5:0] | out | CLK_LOGIC | duty trim code, nominal 32 |
| VCTRL_PRESET | out | CLK_LOGIC | holds VCTRL at VMID |
| FLL_EN | out | CLK_LOGIC | enables the helper pump |
| SSPD_EN | out | CLK_LOGIC | enables the sampler's pump |
| FLAG_CLR | out | CLK_LOGIC | clears HELPER_FLAG while high |
| CHOP | out | CLK_LOGIC | swaps the duty detector's inputs and output sense |
| LOCKED | out | CLK_LOGIC | loop locked on the sampler |
| CAL_FAIL | out | CLK_LOGIC | a calibration step failed, cause in STATUS |
| CLK_READY | out | CLK_LOGIC | locked, trimmed, and quiet since the last window judged quiet; falls within 30 ns of HELPER_FLAG in lock |

Every output is a flop output with an asynchronous reset, and every output has
a defined value while RST_N is low. The reference monitor's hold resets every
output but RDATA without a CLK_LOGIC edge (section 2.5).

## 2. Operation

The sequencer moves through the states below. Its outputs follow the state one
logic cycle later.

| Code | State | VCTRL_PRESET | FLL_EN | SSPD_EN | LOCKED | Leaves when |
|---|---|---|---|---|---|---|
| 0 | START | 1 | 0 | 0 | 0 | START_WAIT_CYCLES have passed |
| 1 | SEARCH | 1 | 0 | 0 | 0 | the band search is done |
| 2 | ACQUIRE | 0 | 1 | 0 | 0 | HANDOVER_QUIET_WINDOWS quiet windows in a row, or the first expiry of the acquisition bound |
| 3 | SETTLE | 0 | 1 | 1 | 0 | LOCKED_QUIET_WINDOWS quiet windows in a row |
| 4 | TRIM | 0 | 1 | 1 | 1 | the duty SAR is done |
| 5 | LOCKED | 0 | 1 | 1 | 1 | loss of lock or restart |
| 6 | FAILED | 1 | 0 | 0 | 0 | restart or reset |

After reset the sequencer holds VCTRL at VMID for START_WAIT_CYCLES and then
runs the band search. The wait is skipped when the reset came from the
reference monitor's hold after the search had begun, because the VCO has been
running all along. When the search succeeds the preset is released and
FLL_EN is set. In SETTLE and after, LOSS_FLAGGED_WINDOWS flagged windows in a
row are a loss of lock: SSPD_EN and LOCKED fall and the sequence returns to
ACQUIRE in the same band. Once a SAR run has succeeded, a relock goes from
SETTLE straight to LOCKED and keeps the trim.

### 2.1 Band search

The band counter counts CNT_CLK rising edges in the CNT_CLK domain. The search
raises a window gate for COUNT_WINDOW_CYCLES logic cycles. The gate reaches the
counter through two flip-flops, the first gated edge loads the count with one,
and the count freezes when the synchronised gate falls. A busy flag, one CNT_CLK
cycle behind the synchronised gate, returns through a two-stage synchroniser,
and the count is read only once busy has been seen high and then low. The count
is then static, so its bits cross without a synchroniser of their own.

The target count is 512 at f_vco = 16 f_ref for any reference, because the
window and CNT_CLK both scale with it. The search is binary, MSB first, from
band 8: a count above COUNT_TARGET keeps the trial bit, because frequency falls
as the code rises. Band 0 is never a trial, so it is counted in a fifth window
when the search ends there. The chosen band is the one whose count was nearest
COUNT_TARGET among all windows. That set always holds the bands on either side
of the target, or the end band when the target lies outside the range, so the
nearest band is found in four or five windows. A restart written during a window
lets that window run to its end and discards its count, because a gate cut
short could be missed by CNT_CLK and leave the counter uncleared.

A search opens its first window only once the synchronised busy flag is low,
under the watchdog. A CNT_CLK that stopped with the gate open leaves the
counter busy, and when it resumes its count would otherwise run on into the new
window.

A best count more than COUNT_TOLERANCE from the target sets CAL_FAIL (COUNT_MISS)
and leaves that band with VCTRL held at VMID and the helper off (state FAILED).

### 2.2 Lock detection

Lock is judged in windows of LOCK_WINDOW_CYCLES logic cycles from the entry
into ACQUIRE. FLAG_CLR is high in the first cycle of every window and whenever
the windows are stopped. Because HELPER_FLAG is sticky, the synchronised flag
seen one cycle after FLAG_CLR still holds the whole previous window, and that
sample is the window's verdict. A helper pulse in the cycle while FLAG_CLR is
high is lost, as it is in the PFD's own flag flip-flop.

Once LOCKED, HELPER_FLAG drops CLK_READY at once, without waiting for the
window's verdict. The synchronised flag clears CLK_READY on the next edge, so
CLK_READY falls on the third CLK_LOGIC rise after HELPER_FLAG rises: 20 to
30 ns later, or one cycle more if the first synchroniser stage goes
metastable. A flag raised while FLAG_CLR is high is lost and drops nothing. The
window that held the flag is judged flagged, and CLK_READY returns one cycle
after the verdict of the next window that is judged quiet, with the
synchronised flag low since. A single flag therefore holds CLK_READY low for
18 logic cycles when it falls in the last cycle of a window and for 32 when it
falls in the second. Every flagged window in lock is a slip and sets the
sticky SLIP bit. A slip that the helper undoes inside one window therefore
drops CLK_READY for at least one window without a loss of lock.

A loss of lock takes LOSS_FLAGGED_WINDOWS flagged windows in a row, four. After
a one-period slip the helper pulls the VCO back in a burst of up to 22
reference periods, so a slip late in a window flags two windows. The charge
that the burst leaves on the filter then carries the sampler past its lock
point, and where that overshoot passes the flag's trip point on the other side
the helper fires again at once and a third window is flagged. The count is
set above the longest run of flagged windows after a slip that the model bench
prints at each corner (slip_flagged_windows_max), so that a slip that the loop
recovers keeps LOCKED while CLK_READY stays low. With a count of three the
fast corner lost 11 to 16 of its 16 slips in every pump variant that the model
was given, and with four it held them all once the gm pump's charge limit was
quadrupled (note "The loss-of-lock count after a one-period slip").

SLIP marks any window in lock in which HELPER_FLAG was set. The flag is set
from copies of the helper pump's input chains, so it sets only for a pulse
that moves charge, at or just past the pump's first charge (row flag_gap). It
trips past the PFD's dead zone by a margin on each side, m_up and m_down,
which the model bench measures on its flag fixture. With D that dead zone
and o the helper's error at the sampler's lock point, a step of the VCO's
phase (positive when the VCO is late) sets SLIP at

| Side | Trip point |
|---|---|
| VCO late (UP) | +(D - o + m_up) |
| VCO early (DN) | -(D + o + m_down) |

The model bench prints the trip points as slip_trip_late_ps and
slip_trip_early_ps at each corner, with dead_zone_ps, helper_offset_pump_ps,
flag_margin_up_ps and flag_margin_down_ps, and the README gives them. Both
lie within half a VCO period of the lock point at every corner, so a
one-period slip always sets SLIP.

### 2.3 Duty calibration

The SAR trims the output buffer once the loop is locked. It runs six bits MSB
first, from a result of 0: each trial code is driven on TRIM for SAR_BIT_CYCLES
logic cycles, and the bit is kept when the synchronised DUTY_CMP is low (duty at
or below 50 %). It runs once with CHOP low (code c0) and once with CHOP high
(code c1), and TRIM becomes (c0 + c1 + 1) >> 1, which removes the comparator's
offset. A final code of 0 or 63 sets CAL_FAIL (TRIM_FAIL) and keeps CLK_READY
low. CHOP returns low after the SAR.

The trim holds at the supply and temperature at which the SAR ran, and a
relock keeps it. A code trimmed at 27 °C and 1.8 V fails 49 to 51 % at 125 °C
and 1.71 V. Writing RESTART trims again, after a new band search and lock.

### 2.4 Bounds and failures

Every wait in the sequence is bounded by a count of logic cycles. A count
window that has not returned its busy flag WATCHDOG_CYCLES after the gate rose,
or a counter that stays busy for as long before a window, ends the search with
CAL_FAIL (STUCK), so a stopped VCO or divider cannot hold the sequencer for
ever. ACQUIRE and SETTLE together are bounded by
ACQUIRE_LIMIT_CYCLES, counted from each entry into ACQUIRE from another state,
so a loss of lock after a long lock starts a fresh bound. A return from SETTLE
to ACQUIRE keeps the count running. The first expiry in ACQUIRE hands over to
SETTLE and starts a second bound. An expiry after that repeats the band search
(ACQUIRE_RETRIES), and the next one ends with CAL_FAIL (ACQUIRE_TIMEOUT). A
helper that never goes quiet therefore reaches CAL_FAIL after two acquisitions
of two bounds each and one search. The retry count is cleared when LOCKED
rises.

The forced handover is kept for an acquisition that parks. HELPER_FLAG trips
12 to 23 ps of helper error before the helper's first pump pulse (note "The
helper's flag trips ahead of the pump, and acquisitions park there"), and a
helper that ends its pull-in inside that band keeps every window flagged with
no charge moving. Without the forced handover it would never hand over, and a
repeated search from VMID in the same band could park again and end in
CAL_FAIL on a reference inside the bands. The handover cannot give a false
lock whatever held the flag. The helper stays on in SETTLE, and LOCKED still
needs LOCKED_QUIET_WINDOWS quiet windows, which only a VCO within the flag's
trip points of the right lock point gives. A parked sampler pulls the right way
as long as it is less than half a VCO period (156 ps) from its lock point.
With the pump's first charge at 73.75 to 106.25 ps of helper error on the
flag fixture and the helper offsets o of the table in the project README
(-20.0 to +11.2 ps), a parked sampler is at most about 115 ps from its lock
point, at slow, -40 °C on the early side (model bench, runs r38a/model_*). The cost is lock time. A parked acquisition locks about
ACQUIRE_LIMIT_CYCLES (20 µs) late, so the lock-time row still needs the flag
and the pump to see the same pulse.

The failed state holds VCTRL at VMID with FLL_EN and SSPD_EN low. A helper left
running there would pull VCTRL into a rail at 0.8 mA, where the varactor is
stressed. A trim failure is not a loop failure: the loop stays locked and only
CLK_READY is withheld, because the clock is still usable for a converter that
tolerates the duty error, and dropping the loop would gain nothing.

The table below lists the causes of CAL_FAIL.

| Status bit | Cause | State afterwards | VCTRL_PRESET, FLL_EN |
|---|---|---|---|
| STUCK | count window not returned, or counter busy, within WATCHDOG_CYCLES | FAILED | 1, 0 |
| COUNT_MISS | best count outside COUNT_TARGET ± COUNT_TOLERANCE | FAILED | 1, 0 |
| ACQUIRE_TIMEOUT | acquisition bound expired after the retries | FAILED | 1, 0 |
| TRIM_FAIL | SAR result 0 or 63 | LOCKED, CLK_READY low | 0, 1 |

### 2.5 Reference monitor

CLK_LOGIC is the reference divided by two, so a lost reference freezes the
sequencer with its outputs as they were. Left so in lock, LOCKED and CLK_READY
stay high, and the PFD, seeing DIV edges and no REFP, holds DND high and pulls
VCTRL down. The monitor runs on CNT_CLK, which keeps running from the VCO.

A two-bit Gray count on CLK_LOGIC gives two toggles of CLK_LOGIC/4 in
quadrature. Both bits pass a two-stage synchroniser into CNT_CLK, and the
monitor compares each sample with the one before. REF_STOP_SAMPLES equal samples
in a row are a stopped reference. The monitor then raises its hold, which
asynchronously resets the sequencer, the search, the lock windows, the SAR and
the band counter. Their reset is released through a two-stage CLK_LOGIC
synchroniser once the monitor sees the count move again, so the sequence
restarts from the band search when the reference returns.

A single toggle would not do. In lock CNT_CLK is exactly half of CLK_LOGIC at a
fixed phase, so the edges of a CLK_LOGIC/4 toggle can fall on the sampling
edge, and a few picoseconds of jitter then make runs of equal samples. The
other Gray bit changes a quarter of its period away and so changes at every
sample. From 43 to 57 MHz the sampled count advances by 1.75 to 2.33 of its
four steps each CNT_CLK period, so two samples in a row are never equal, at any
phase and with jitter, and the monitor never trips in normal running. The
same holds for a CNT_CLK from about 35 to 95 MHz, which leaves margin on both
sides.

The hold is raised on the fifth CNT_CLK edge after the last CLK_LOGIC edge at
the latest (one edge to catch the change, two synchroniser stages, and two
equal comparisons) and on the fourth at the earliest. The table below gives
the latency from the last rising edge of CLK_LOGIC to the hold, in reference
periods of 5 ns.

| CNT_CLK | Least | Greatest |
|---|---|---|
| 57 MHz | 14.0 (70 ns) | 17.5 (88 ns) |
| 50 MHz, in lock | 16.0 (80 ns) | 20.0 (100 ns) |
| 43 MHz | 18.6 (93 ns) | 23.3 (116 ns) |

The worst case over 43 to 57 MHz and in lock is therefore 23.3 reference
periods, to which the delay of the reset tree adds. In lock the VCO's
frequency falls as DND pulls VCTRL down, and the 43 MHz row covers it while
CNT_CLK stays above 43 MHz. The hold drives LOCKED, CLK_READY, FLL_EN, SSPD_EN and
CAL_FAIL low and VCTRL_PRESET high at once, and BAND, TRIM and the other
outputs to their reset values.

The monitor sets REF_LOST, a sticky bit in the MONITOR register. REF_LOST and
the register block are reset by RST_N alone, so they survive the hold, while
the sequencer's own status bits are cleared by it as by a reset. REF_LOST is
cleared by writing one to it or by RST_N.

While RST_N is low the monitor is held in reset, and its reset is released
through a two-stage CNT_CLK synchroniser. It arms on the first change that it
sees, so it cannot trip on the count's start and a reset never sets REF_LOST.
With CNT_CLK stopped (a dead VCO or divider) the monitor is frozen and cannot
hold the sequencer. The search watchdog then ends the sequence with STUCK. If
CNT_CLK stops during a hold, the hold would outlast the reference's return, so
a hold seen for REF_HOLD_LIMIT_CYCLES of a running CLK_LOGIC is dropped, and
the search watchdog again ends the sequence with STUCK.

## 3. Registers

The register block is written on the rising CLK_LOGIC edge with WE high and
read one cycle after ADDR is applied. It takes writes from the third CLK_LOGIC
edge after RST_N rises. The table below gives the map.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CONTROL | read/write | [0] RESTART (write 1, reads 0), [1] MANUAL, [7:4] MANUAL_BAND |
| 1 | STATUS | read, SLIP write 1 to clear | [0] LOCKED, [1] CAL_FAIL, [2] CLK_READY, [3] SLIP, [4] STUCK, [5] ACQUIRE_TIMEOUT, [6] COUNT_MISS, [7] TRIM_FAIL |
| 2 | STATE | read | [2:0] sequencer state code (section 2) |
| 3 | BAND | read | [3:0] band in use |
| 4 | COUNT_LOW | read | [7:0] of the last window count |
| 5 | COUNT_HIGH | read | [3:0] count bits [11:8] |
| 6 | TRIM | read | [5:0] trim code in use |
| 7 | MONITOR | read, write 1 to clear | [0] REF_LOST, the reference monitor has held the sequencer |

The reset values are CONTROL 0x80, TRIM 0x20, BAND 0x08 and zero elsewhere.
RESTART clears the cause bits, LOCKED, CLK_READY and the trim, and starts the
band search at once, without the start-up wait. With MANUAL set the search is
skipped and MANUAL_BAND is used. SLIP and REF_LOST stay set until they are
written with one or the logic is reset. RESTART leaves REF_LOST as it is. The
monitor's hold clears STATUS, STATE, BAND, the count registers and TRIM as a
reset does, but leaves CONTROL and MONITOR.

## 4. Constants

The constants are `localparam int` lines of `pll_ctrl_pkg.sv`, one a line with
single spaces, because the loop model reads them with a regular expression. The
table below lists them.

| Name | Value | Meaning |
|---|---|---|
| START_WAIT_CYCLES | 2000 | wait after reset for the bias and the VCO (20 µs) |
| COUNT_WINDOW_CYCLES | 1024 | band count window |
| COUNT_TARGET | 512 | CNT_CLK edges in a window at 16 f_ref |
| COUNT_TOLERANCE | 6 | largest miss of the best count, about one band step |
| COUNT_BITS | 12 | counter width, saturating |
| LOCK_WINDOW_CYCLES | 16 | lock-detection window |
| HANDOVER_QUIET_WINDOWS | 2 | quiet windows before SSPD_EN |
| LOCKED_QUIET_WINDOWS | 4 | quiet windows after handover before LOCKED |
| LOSS_FLAGGED_WINDOWS | 4 | flagged windows in a row that are a loss of lock, above the longest run after a one-period slip |
| SAR_BIT_CYCLES | 64 | cycles a SAR bit, for the RC average to settle |
| WATCHDOG_CYCLES | 4096 | bound on a count window |
| ACQUIRE_LIMIT_CYCLES | 2000 | bound on ACQUIRE and SETTLE |
| ACQUIRE_RETRIES | 1 | band searches repeated after an expired acquisition |
| REF_STOP_SAMPLES | 3 | equal samples of the Gray count that are a stopped reference |
| REF_HOLD_LIMIT_CYCLES | 64 | running CLK_LOGIC cycles after which a hold is taken as a stopped CNT_CLK |

## 5. Timing constraints

CNT_CLK is a clock of its own, asynchronous to CLK_LOGIC, with a period of
16 ns (the top band at the fast corner is about 3.6 GHz). It clocks the band
counter and the reference monitor. The timing exceptions are listed below.

| Path | Exception |
|---|---|
| into the first stage of every synchroniser (HELPER_FLAG, DUTY_CMP, busy, gate, the Gray count, the monitor's verdict, both reset synchronisers) | false path |
| the two Gray bits into CNT_CLK | maximum delay of one CLK_LOGIC period, so the samples step through the count |
| the monitor's verdict to the asynchronous reset of the sequencer's flops and the core reset synchroniser | false path; the release is synchronised to CLK_LOGIC |
| the counter's count bits to CLK_LOGIC flops | false path, static when read |

The sequencer's reset is released on a CLK_LOGIC edge, asynchronously to
CNT_CLK. This is safe for the band counter because the window gate is low
whenever that reset is released, so no counter flop changes near the release.

## 6. Verification

The logic bench (`benches/logic_bench.py`, bench "logic") runs a reset test in
Icarus and the cocotb cases below, with the loop model of `model/` standing in
for the analog. It prints `failures` and `cases`, and it exits non-zero when
Icarus or cocotb cannot run or a case is missing from the results.

The table below lists the cases.

| Case | Content |
|---|---|
| reset_no_unknown | plain Icarus bench: every output known in reset with unknown inputs, and for 3000 cycles after |
| nominal_start | reset to CLK_READY: band nearest the target, LOCKED, duty within one trim step of 50 % |
| count_at_three_frequencies | every window count at 3.10, 3.30 and 3.42 GHz within one of 496, 528 and 547, from a random CNT_CLK phase |
| search_target_in_lower_half | reference moved so that the target lies in band 12 |
| search_target_in_upper_half | reference moved so that the target lies in band 3 |
| reference_outside_bands | 230 MHz reference: CAL_FAIL with COUNT_MISS, band 0, VCTRL_PRESET high and FLL_EN low, never LOCKED |
| handover_lock_cycles | cycles from FLL_EN to LOCKED against the model's own sequencer from the same loop state |
| handover_across_dead_zone | helper errors of -0.95 to +0.95 D at FLL_EN: LOCKED, then HELPER_FLAG clear for 1 µs |
| slip_loss_and_relock | a cycle slip in each of LOSS_FLAGGED_WINDOWS windows in a row: loss of lock, relock, trim kept |
| slip_inside_one_window | one-period slips each way, in cycles 2 and 12 of a window: SLIP set, CLK_READY low until a quiet window, LOCKED held |
| ready_latency_across_window | a one-period slip each way in each of the 32 reference periods of a window: CLK_READY low within 30 ns of HELPER_FLAG |
| acquire_timer_after_long_lock | a loss of lock after more than ACQUIRE_LIMIT_CYCLES in lock: relock without CAL_FAIL, and the model's sequencer on the same HELPER_FLAG in the same state with the same pins at every cycle from FLL_EN |
| count_clock_stopped | CNT_CLK low from reset: CAL_FAIL with STUCK after START_WAIT_CYCLES + WATCHDOG_CYCLES, failed-state pins |
| duty_sar_recorded | SAR visits, decisions and codes, CHOP low and high, against those recorded from the outbuf bench at tt (`tests/cases/outbuf_sar_decisions.txt`) |
| duty_trim_at_range_end | duty 10 % above half at nominal trim: TRIM 0, CAL_FAIL with TRIM_FAIL, LOCKED and FLL_EN held, CLK_READY low |
| register_access | reset values, manual band, restart, SLIP write-one-to-clear, count registers |
| restart_during_search | RESTART in the middle of a count window: every later count within one of the model's |
| reset_mid_sequence | reset during the search and during the SAR: reset values at once, then CLK_READY |
| helper_never_quiet | HELPER_FLAG stuck high: one repeated search, then CAL_FAIL with ACQUIRE_TIMEOUT, failed-state pins |
| parked_helper_locks | after the band search, the helper's error set on frequency in the band where the flag trips ahead of the pump: no pulse and every period flagged until the forced handover at ACQUIRE_LIMIT_CYCLES, then CLK_READY without CAL_FAIL, and the model's sequencer in step at every cycle |
| count_clock_resumed_after_restart | CNT_CLK stops with a window open (STUCK, failed-state pins), RESTART, CNT_CLK resumes: every count within one of the model's, nearest band |
| lock_at_exact_ratio | CNT_CLK at exactly half of CLK_LOGIC at twelve phases, and with 3 ps of jitter at three: no trip of the monitor, CLK_READY held |
| search_at_count_clock_ends | band search with CNT_CLK at 43 and 57 MHz: counts within one of 440.3 and 583.7, no trip, COUNT_MISS with failed-state pins |
| reference_stopped_in_lock | reference stopped in lock: hold by the fifth CNT_CLK rise and within 116 ns of the last CLK_LOGIC rise, failed-state pins for 2 µs, CAL_FAIL low |
| reference_returns | reference stopped in lock for 1 µs: REF_LOST set, SEARCH within 16 logic cycles of the return, nearest band, CLK_READY, REF_LOST cleared by a write |
| reference_gap_in_count_window | reference stopped for a third of a count window inside it: failed-state pins and gate low in the gap, new search from band 8 with every count within one of the model's, nearest band, REF_LOST set |
| reference_lost_count_clock_dead | CNT_CLK stops during the hold: after the return the hold is dropped, CAL_FAIL with STUCK, REF_LOST set |

The failed-state pins are VCTRL_PRESET high and FLL_EN, SSPD_EN, LOCKED and
CLK_READY low. Where the model's sequencer runs beside the RTL, it is started at
the first FLL_EN and given the same flag each reference period, and its state,
FLL_EN, SSPD_EN, VCTRL_PRESET, LOCKED, FLAG_CLR, CAL_FAIL and, once the trim is
done, CLK_READY are compared after every logic edge. The model takes the trim
as done, so the RTL's TRIM state is compared with its LOCKED. With the reference stopped, the harness steps the loop model with
the sampler's pump off and the helper's down current on for every period while
FLL_EN is high.

### 6.1 Results

The harness runs the loop model with `params.typical()`, the design's gains as
printed by the model bench at tt, with the flag's trip margins from its
fixture. The logic bench (`signoff sim signoff/todsspll.toml logic`, Icarus 13
and cocotb 2.1) gives failures = 0 and cases = 27 (run logic_final). It takes
about 2 minutes of wall time, against a bench limit of 10. Every figure of the
cases comes from the model, not from the schematic.

The figures of the newer cases in that run are listed below.

| Case | Figure |
|---|---|
| ready_latency_across_window | CLK_READY low 22.5 or 27.5 ns after HELPER_FLAG, 64 slips |
| acquire_timer_after_long_lock | LOCKED 3029 cycles after FLL_EN, ACQUIRE 66 and LOCKED 242 cycles after the first slip, 4043 cycles compared, none differing |
| parked_helper_locks | parked at 93.7 ps in the band 71.7 to 115.6 ps, 3998 periods flagged with no pulse, SSPD_EN 2000 cycles after FLL_EN, 2856 cycles compared, none differing |
| helper_never_quiet | searches of 4129 and 4125 cycles, two forced handovers, CAL_FAIL 18255 cycles after reset |
| reference_stopped_in_lock | hold 83.7 ns after the last CLK_LOGIC rise, on the fifth CNT_CLK rise |
| reference_returns | hold 86.9 ns after the last CLK_LOGIC rise, on the fifth CNT_CLK rise |

With the search-direction fault (`tests/faults/logic_search_direction.patch`)
applied to a copy, the same bench gives failures = 12 of 27 (run
logic_final_fault).

### 6.2 Synthesis

`make logic_synth` synthesises pll_ctrl with Yosys on sky130_fd_sc_hd at the
typical Liberty corner and writes the cell statistics to `build/logic/`. It gives
987 cells, 208 of them flip-flops, no latch, and 9609 µm² of cell area.
