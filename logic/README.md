# pll_ctrl

pll_ctrl is the control logic of todsspll. It runs on CLK_LOGIC, the reference
divided by two (100 MHz), and brings the loop from reset to a locked, trimmed
clock: it waits for the bias and the VCO to start, searches the 16 bands for
the one nearest the target by counting CNT_CLK, hands the loop from the
frequency-locked helper to the sub-sampler, watches HELPER_FLAG for lock, slips
and loss of lock, and trims the output duty cycle with a chopped SAR. CLK_READY
tells the converter that the clock is locked and trimmed.

The logic is synthesisable SystemVerilog, one module a file. Its constants are
in `pll_ctrl_pkg.sv`, which the loop model reads as well. The modules are listed
below.

| Module | Function |
|---|---|
| pll_ctrl | top level |
| pll_ctrl_seq | start-up, acquisition, handover and lock sequencer, status flags |
| pll_ctrl_search | binary band search and the count window handshake |
| pll_ctrl_count | band counter, clocked by CNT_CLK |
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
| CNT_CLK | in | own clock | f_vco/64, clocks the band counter |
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
| CLK_READY | out | CLK_LOGIC | locked, trimmed, and the last window quiet |

Every output is a flop output with an asynchronous reset, and every output has
a defined value while RST_N is low.

## 2. Operation

The sequencer moves through the states below. Its outputs follow the state one
logic cycle later.

| Code | State | VCTRL_PRESET | FLL_EN | SSPD_EN | LOCKED | Leaves when |
|---|---|---|---|---|---|---|
| 0 | START | 1 | 0 | 0 | 0 | START_WAIT_CYCLES have passed |
| 1 | SEARCH | 1 | 0 | 0 | 0 | the band search is done |
| 2 | ACQUIRE | 0 | 1 | 0 | 0 | HANDOVER_QUIET_WINDOWS quiet windows in a row |
| 3 | SETTLE | 0 | 1 | 1 | 0 | LOCKED_QUIET_WINDOWS quiet windows in a row |
| 4 | TRIM | 0 | 1 | 1 | 1 | the duty SAR is done |
| 5 | LOCKED | 0 | 1 | 1 | 1 | loss of lock or restart |
| 6 | FAILED | 0 | 1 | 0 | 0 | restart or reset |

After reset the sequencer holds VCTRL at VMID for START_WAIT_CYCLES and then
runs the band search. When the search succeeds the preset is released and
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

A best count more than COUNT_TOLERANCE from the target sets CAL_FAIL (COUNT_MISS)
and leaves the loop in that band with the helper running (state FAILED).

### 2.2 Lock detection

Lock is judged in windows of LOCK_WINDOW_CYCLES logic cycles from the entry
into ACQUIRE. FLAG_CLR is high in the first cycle of every window and whenever
the windows are stopped. Because HELPER_FLAG is sticky, the synchronised flag
seen one cycle after FLAG_CLR still holds the whole previous window, and that
sample is the window's verdict. A helper pulse in the cycle while FLAG_CLR is
high is lost, as it is in the PFD's own flag flip-flop.

Once LOCKED, every flagged window is a slip. It sets the sticky SLIP bit and
holds CLK_READY low until a quiet window. A slip that the helper undoes inside
one window therefore drops CLK_READY for at least one window without a loss of
lock.

### 2.3 Duty calibration

The SAR trims the output buffer once the loop is locked. It runs six bits MSB
first, from a result of 0: each trial code is driven on TRIM for SAR_BIT_CYCLES
logic cycles, and the bit is kept when the synchronised DUTY_CMP is low (duty at
or below 50 %). It runs once with CHOP low (code c0) and once with CHOP high
(code c1), and TRIM becomes (c0 + c1 + 1) >> 1, which removes the comparator's
offset. A final code of 0 or 63 sets CAL_FAIL (TRIM_FAIL) and keeps CLK_READY
low. CHOP returns low after the SAR.

### 2.4 Bounds and failures

Every wait in the sequence is bounded by a count of logic cycles. A count
window that has not returned its busy flag WATCHDOG_CYCLES after the gate rose
ends the search with CAL_FAIL (STUCK), so a stopped VCO or divider cannot hold
the sequencer for ever. ACQUIRE and SETTLE together are bounded by
ACQUIRE_LIMIT_CYCLES from the entry into ACQUIRE. The first expiry repeats the
band search (ACQUIRE_RETRIES), and the next one ends with CAL_FAIL
(ACQUIRE_TIMEOUT). The retry count is cleared when LOCKED rises.

The table below lists the causes of CAL_FAIL.

| Status bit | Cause | State afterwards |
|---|---|---|
| STUCK | count window not returned within WATCHDOG_CYCLES | FAILED |
| COUNT_MISS | best count outside COUNT_TARGET ± COUNT_TOLERANCE | FAILED |
| ACQUIRE_TIMEOUT | acquisition bound expired after the retries | FAILED |
| TRIM_FAIL | SAR result 0 or 63 | LOCKED, CLK_READY low |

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
| 7 | | read | zero |

The reset values are CONTROL 0x80, TRIM 0x20, BAND 0x08 and zero elsewhere.
RESTART clears the cause bits, LOCKED, CLK_READY and the trim, and starts the
band search at once, without the start-up wait. With MANUAL set the search is
skipped and MANUAL_BAND is used. SLIP stays set until it is written with one or
the logic is reset.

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
| LOSS_FLAGGED_WINDOWS | 2 | flagged windows in a row that are a loss of lock |
| SAR_BIT_CYCLES | 64 | cycles a SAR bit, for the RC average to settle |
| WATCHDOG_CYCLES | 4096 | bound on a count window |
| ACQUIRE_LIMIT_CYCLES | 2000 | bound on ACQUIRE and SETTLE |
| ACQUIRE_RETRIES | 1 | band searches repeated after an expired acquisition |

## 5. Timing constraints

CNT_CLK is a clock of its own, asynchronous to CLK_LOGIC, with a period of
16 ns (the top band at the fast corner is about 3.6 GHz). The paths from the
counter's count bits to CLK_LOGIC flops are static when read and need no
timing. The internal reset is released on a CLK_LOGIC edge, asynchronously to
CNT_CLK. This is safe because the window gate stays low through the start-up
wait, so no counter flop changes near the release.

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
| reference_outside_bands | 230 MHz reference: CAL_FAIL with COUNT_MISS, band 0, helper running, never LOCKED |
| handover_lock_cycles | cycles from FLL_EN to LOCKED against the model's own sequencer from the same loop state |
| handover_across_dead_zone | helper errors of -0.95 to +0.95 D at FLL_EN: LOCKED, then no helper pulse for 1 µs |
| slip_loss_and_relock | a cycle slip just before a window boundary: loss of lock, relock, trim kept |
| slip_inside_one_window | a cycle slip as a window opens: SLIP set, CLK_READY low for a window, LOCKED held |
| count_clock_stopped | CNT_CLK low from reset: CAL_FAIL with STUCK after START_WAIT_CYCLES + WATCHDOG_CYCLES |
| duty_sar_recorded | SAR visits, decisions and codes, CHOP low and high, against those recorded from the outbuf bench at tt (`tests/cases/outbuf_sar_decisions.txt`) |
| duty_trim_at_range_end | duty 10 % above half at nominal trim: TRIM 0, CAL_FAIL with TRIM_FAIL, LOCKED held, CLK_READY low |
| register_access | reset values, manual band, restart, SLIP write-one-to-clear, count registers |
| restart_during_search | RESTART in the middle of a count window: every later count within one of the model's |
| reset_mid_sequence | reset during the search and during the SAR: reset values at once, then CLK_READY |
| helper_never_quiet | HELPER_FLAG stuck high: one repeated search, then CAL_FAIL with ACQUIRE_TIMEOUT |

### 6.1 Results

The harness runs the loop model with `params.typical()`, the design's gains as
printed by the model bench at tt. The table below gives the result of
`signoff sim signoff/todsspll.toml logic` on Icarus 13 and cocotb 2.1 with that
set. It takes about one minute of wall time. Every figure of the cases comes
from the model, not from the schematic.

| Case | Result | Cause of the failure |
|---|---|---|
| slip_inside_one_window | fail | the helper's burst after the slip leaves more charge than the sampler's tail-limited pump takes off in time, and two more windows are flagged (design note "A one-period slip outlasts the sampler pump's slew") |
| the other 16 cases | pass | |

The logic bench prints failures = 1 and cases = 17, so the row logic_failures
stays on the pending list. With the search-direction fault
(`tests/faults/logic_search_direction.patch`) applied to a copy, the same
bench gives failures = 8.

### 6.2 Synthesis

`make logic_synth` synthesises pll_ctrl with Yosys on sky130_fd_sc_hd at the
typical Liberty corner and writes the cell statistics to `build/logic/`. It gives
877 cells, 177 of them flip-flops, and 8384 µm² of cell area.
