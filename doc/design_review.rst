.. ===========================================================================
.. design_review.rst  review table of the todsspll plan
.. ===========================================================================

Design review
=============

The plan was checked before design by reading and hand calculation, and a
second reading added three cases (R and S). Runs of the first loop gave the
repairs P0 to P6, a reading of the landed netlists gave V1 to V4 (V1 is P6),
the model bench found H1, and the work on the model and the loop benches
found H2, L1, B1, O1, C1 and F1. A review of the design at its limits gave
W1 to W10, which also close C1, and a review of those fixes gave X1 to
X5. The first sign-off run of the fixes of the VCO and the bias gave M1,
and moving the benches onto the real VCO and bias gave Y1 to Y3. The
loop's redesign for 4 MHz closed W5, W6, X1, X2, X4 and X5, and a review of
that redesign gave Z1 to Z7. Later readings of the helper's charge and of
the duty trim gave Q1 and Q2, and a reading of the lock point on pll_analog
gave Q3; they stand at the end of the table. The table below lists each fault with its
failing case, its severity, the fix taken and the test or run that covers it.
A test that belongs to work not yet built is marked as not yet run. Figures
come from the schematic, in single-bench `signoff sim` runs at each corner
made while the fixes were built (the design notes name each run), except
those of S1, which come from a hand run of the sampler at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A dead zone wider than half a VCO period lets the helper stop more
       than half a period from the sampler's lock point. The sampler then
       locks one period away, outside the dead zone, and the helper fires on
       every cycle against it.
     - blocking
     - Dead zone 70 to 110 ps. DIV is retimed on VCOD and the PFD reference
       REFP comes through a replica of the strobe path, so the helper's
       offset o stays within 40 ps and the nearest lock point lies inside
       the dead zone.
     - dz bench at three corners (rows dead_zone and helper_idle, see P4),
       the project row helper_quiet_in_lock on the loop bench (no helper
       pulse in the last 40 cycles at tt, slow and fast), and the cocotb
       case handover_across_dead_zone on the model, passed. The model bench
       shows that the window is centred on the wrong point (H1).
   * - R2
     - A 50 MHz count clock sampled by the 100 MHz logic clock folds every
       count above the target back below it, so the band search walks to the
       wrong end and sets the calibration-failed flag.
     - blocking
     - The band counter runs on CNT_CLK itself, with the window gate and a
       done flag crossing through two-stage synchronisers.
     - cocotb case count_at_three_frequencies in the logic bench: every
       window count at 3.10, 3.30 and 3.42 GHz within one of 496, 528 and
       547 from a random CNT_CLK phase, passed. The flow's timing of
       CNT_CLK is not yet run: the flow is not set up.
   * - R3
     - Handover and lock windows of 64 logic cycles, with a slow helper,
       put LOCKED well past 3 us.
     - blocking
     - Windows of 16 logic cycles, handover after two quiet windows, LOCKED
       after four more, and a 0.8 mA helper pump.
     - Model bench sweep of start errors across the band and start phases
       across one VCO period (row lock_time), and the cocotb case
       handover_lock_cycles, which passed. The model bench misses the row:
       7.5 us, the length of its run, at tt and slow, with 117 of 253 and
       284 of 299 starts not locked, and no value at fast. The cause is in
       the helper path, not in the windows (see H1). lock_time stays on the
       pending list.
   * - R4
     - Track lag and an early turn-off of the transmission gate, both of
       the same sign, use up the 10 ps static phase error budget.
     - major
     - Sharp, matched strobe edges and a small track RC with 15 fF of hold
       capacitance; the turn-off, the track lag and the pump's imbalance are
       each budgeted. See S1 for the hold instant.
     - offset bench with 20 mismatch samples (row static_phase_error),
       printing the turn-off instant and the track lag apart.
   * - R5
     - The hold capacitors load the tank only while the sampler tracks,
       which modulates the VCO at the reference rate and gives a spur near
       -45 to -40 dBc.
     - major
     - A dummy sampler on each tank node tracks while the main one holds,
       15 fF of hold capacitance, and a strobe one VCO period wide.
     - loop bench, spur of the last 10 locked reference cycles at three
       corners (row reference_spur, see P5), and the open-loop
       sampler_load bench (row sampler_load_spur) with the fault
       no_dummy_sampler, which moves that spur above its limit. The spur
       bench of P5 is gone.
   * - R6
     - The full duty SAR in the deck and a loop bench that repeats every
       block measurement overrun the CI time.
     - major
     - One short transient a trim code with SAR decisions taken in Python,
       one ngspice call for the block measurements of the loop, and the
       two-run scheme for any corner whose deck exceeds 25 minutes.
     - The outbuf bench takes 40 to 46 CPU seconds a sample. The loop bench
       measures the model's gains in one ngspice call. Its settling run
       still costs 23 to 27 CPU minutes a corner (P0).
   * - S1
     - With a floating common bottom plate, the transmission gates keep
       driving the hold capacitors after the bottom-plate switch opens, so
       the pump sees the VCO voltage at the later instant the gates open.
       30 ps of skew becomes about 30 ps of static error.
     - blocking
     - The case held in a hand run at tt: with the bottom-plate switch
       opening 30 ps ahead, the held difference represented the input
       14.4 ps after it, against 14.0 ps with no bottom-plate switch. The
       bottom-plate switch was dropped, the hold nodes are referred to VSS,
       and the hold instant is the 50 % point of STRB at the sampler. Each
       gate pair is driven through a local inverter whose delay cancels the
       gates' early turn-off and track lag.
     - offset bench with 20 mismatch samples (row static_phase_error),
       which prints the turn-off and the track lag apart.
   * - S2
     - With CHOP high a comparator that swaps only its inputs reverses every
       SAR decision of the second run unless the logic inverts them, and the
       trim code runs to an end of its range.
     - major
     - DUTY_CMP high means duty above 50 % for either CHOP value: the
       detector swaps both its inputs and its output sense. TRIM rises with
       duty.
     - cocotb case duty_sar_recorded: the SAR's visits, decisions and codes
       with CHOP low and high against those recorded from the outbuf bench
       at tt (tests/cases/outbuf_sar_decisions.txt), passed.
   * - S3
     - LOCKED rises before the duty calibration, so the converter starts
       sampling while the trim is still moving the duty cycle by several
       percent.
     - major
     - A CLK_READY output, set when the loop is locked and the trim is
       final, cleared on loss of lock or recalibration. The converter waits
       for it.
     - cocotb cases nominal_start (CLK_READY after the trim),
       slip_loss_and_relock, duty_trim_at_range_end (CLK_READY held low on
       TRIM_FAIL) and reset_mid_sequence, all passed.
   * - P0
     - CI failed on a slower machine of this kind: the 1.2 us loop deck ran
       52 minutes at slow and hit the 60-minute time-out at tt and fast.
     - blocking
     - The loop bench runs in ngspice's pipe mode until the phase has
       settled and the 40 measured cycles are in, saves only the vectors it
       reads, and starts from presets found by free runs of the settled VCO,
       about 45 ps from the lock point.
     - loop bench at three corners: 23 to 27 CPU minutes a corner on this
       machine for the transistor loop alone, against a target of about
       15, so the CI cost stays on the pending list (ci_cost). At fast the
       sign-off run found no DC operating point for the third preset run.
   * - P3
     - At ss, 1.71 V and -40 °C the VCO rang down from its kick, and
       vco_bands read the frequency of the decaying ring as a band.
     - blocking
     - The core's nfet gate is AC-coupled and biased from a replica, the
       varactor channel sits at 0.91 VDD, and the bias resistors were cut to
       5 kOhm so that the core settles within the deck. vco_bands fails a
       band whose late swing is under 0.98 of its early swing and prints
       the least steady swing.
     - vco_bands at tt, slow, fast and slow at -40 °C (rows band_low,
       band_high, band_overlap and the project rows vco_swing and
       band_*_cold): least swing 1.175, 0.829, 1.462 and 0.873 V, all met,
       and the four crossings (doc/notes/crossings.md).
   * - P4
     - helper_idle missed at slow (-9.8 ps): the RC dead zone reached
       149 ps there.
     - blocking
     - The dead zone comes from early and late copies of the PFD's edges,
       which track the gate delays over the corners, and the helper pump's
       switches were widened.
     - dz bench (rows dead_zone and helper_idle): idle margin 73.4, 43.4
       and 41.6 ps at tt, slow and fast, and 24.5 ps at slow_cold, the
       least of the crossings. The margin leaves out the PFD's least pulse;
       see H1.
   * - P5
     - reference_spur read -40.9 dBc at slow: the dummy sampler's strobe
       lagged the main hold by 18 ps.
     - major
     - Each dummy device takes its gate from the main gate node of the
       other device type, so the dummy starts to track on the edge that
       ends the main track. The spur bench runs with FLL_EN and SSPD_EN high,
       as pll_ctrl leaves them in lock, and refuses an unsettled run.
     - spur bench (row reference_spur): -51.7 and -48.3 dBc at tt and slow
       in the sign-off run. At fast its preset run found no DC operating
       point there, so the row stays on the pending list (an earlier run
       before the last VCO change gave -46.6 dBc). The fault no_dummy_sampler
       gives -36.5 dBc at slow. The spur bench has since been replaced by the
       loop bench's own spur and the sampler_load bench (see R5).
   * - P6 (V1)
     - Off-state tank devices past their rating: 2.57 V drain to gate on an
       off bank switch and 2.11 V on the varactor oxide at fast.
     - major
     - Off bank bits are held at mid-rail from a divider inside cap_bank,
       on bits are pulled to VSS, and the varactor channel is biased at
       0.91 VDD. vco_bands prints the worst voltage across any two terminals
       of any device in the core and the bank.
     - vco_bands (project rows vco_stress and vco_stress_cold): 1.825,
       1.735, 1.913 and 1.763 V at tt, slow, fast and slow at -40 °C, within
       1.95 V over the VCTRL window. Below the window the varactor oxide
       still reaches 2.24 V at fast with VCTRL at 0 V. No row covers VCTRL
       outside 0.4 to 1.4 V, and this is not mended.
   * - V2
     - The static phase error was measured only at VCTRL = VDD/2, while the
       gm pump's pair and dump follower leave saturation near the ends of
       the range.
     - major
     - The design guarantees VCTRL from 0.4 to 1.4 V, the gm pump has
       headroom over it, and the offset bench measures at 0.4, 0.9 and
       1.4 V.
     - offset bench, 20 mismatch samples at three corners (row
       static_phase_error): -4.23 to +0.60 ps at tt, -7.37 to -1.77 ps at
       slow and +0.51 to +5.92 ps at fast. Band overlap at the window's
       ends from vco_bands: 53.9, 49.1 and 57.2 MHz at tt, slow and fast.
   * - V3
     - A slip that the helper undoes inside one 16-cycle window never gives
       two flagged windows, so LOCKED and CLK_READY stayed high.
     - major
     - Once locked, any flagged window sets the sticky SLIP bit and holds
       CLK_READY low until a quiet window. A loss of lock needs four
       flagged windows in a row (X1), and the gm pump's limit is set apart
       from its gain (W5).
     - cocotb cases slip_inside_one_window (four slips, each way early and
       late in a window) and slip_loss_and_relock pass on the typical set
       of the 4 MHz pump (run lead/logic2 and the CI run of the 4 MHz
       work); the model's slips at every corner are row
       model_failed_sequences.
   * - V4
     - With CNT_CLK stopped the band search waited for ever with CAL_FAIL
       low.
     - major
     - A watchdog in the CLK_LOGIC domain bounds each count window and each
       acquisition state, and sets CAL_FAIL with the STUCK or
       ACQUIRE_TIMEOUT bit.
     - cocotb cases count_clock_stopped and helper_never_quiet, passed.
   * - H1
     - The helper is centred on the sampler's zero with helper_cp losing
       the first 110 to 340 ps of each up pulse, and at slow the helper's
       quiet zone (2D and both least pulses) is 326 ps, wider than a VCO
       period, so the helper can hand over in reach of the next lock point.
     - blocking
     - Three recorded attempts (see the note on the helper window's
       attempts). helper_cp's dump switches drain to a follower of VCTRL,
       every up pulse is held on for 60 to 95 ps after UPD falls, the PFD's
       replica window moved about 18 ps later, and its late copies are
       delayed by a resistor into one inverter input, which brought D at
       slow from 118 to 72 ps. The 18 ps move was aimed in part at the
       pump's zero of the model bench's old sweep, which case H2 later
       showed to be an artefact, and the dz and model benches still read
       the helper's offset 12 to 34 ps apart for a cause not found; the
       window sits between the two.
     - model bench (row lock_time): 2.75, 2.75 and 2.86 us at tt, slow and
       fast with every start locked (runs m4 of the helper, before the
       model's pump fixture changed); dz bench D 46.5, 72.4 and 42.6 ps
       with idle margins 27.4, 46.7 and 13.0 ps. The sign-off run gives the
       figures with both changes.
   * - H2
     - The model bench read the detector's gain and zero from a sweep in
       which the VCO slides 50 ps a period. The gm pump's charge carries
       most of the previous period's, so the zero read 34 ps late at tt
       and the gain a third of the loop's, and at fast the fit failed.
     - major
     - The pump is measured on a still tank at ten held levels, with the
       design's sampler, pulser and pump (benches/model_pump.sp). The model
       starts with its filter at the lock level and the free VCO's
       measured frequency error, and its band table uses a spline.
     - loop bench (row model_agreement): 9.3 % at tt (run loop2_tt of the
       model helper); 42.4 % at slow from a rerun of the comparison, still
       missed and on the pending list.
   * - L1
     - The loop and spur benches found no DC operating point at fast: the
       cap bank's switch nodes behind their coupling capacitors defeat
       gmin and source stepping under the sign-off's start-up options.
     - major
     - Each run is first guided by nodesets at the last converged
       operating point; the transient operating point is still refused.
     - loop and spur benches at fast: 2.68 ppm, 0.47 ps, no helper pulse
       and -46.9 dBc (runs loop_fast1 and spur_fast1 of the loop helper).
   * - B1
     - With the detector gain measured on a still tank the loop's
       crossover is 7.9 MHz at tt, against the specification's 4 MHz.
     - major
     - Closed by W5: the degenerated gm pump sets the gain by a resistor.
     - model bench at every corner (rows crossover_typical, crossover and
       phase_margin), see W5.
   * - O1
     - The duty trim is not monotonic at its major carry: at slow, sample
       12, code 31 settles at 50.29 % and code 32 at 49.94 %.
     - minor
     - Not mended. The SAR still ends within 49 to 51 % in every sample.
     - outbuf bench (row duty_trimmed) at three corners, 20 samples.
   * - C1
     - The cap bank's off-bit switch nodes sit at 0.20 to 0.39 V, not at
       mid-rail, because each on bit loads the shared 100 kOhm divider
       with 40 kOhm to VSS.
     - minor
     - Closed by W3, which found the case worse than minor.
     - vco_bands (row bank_node_min), see W3.
   * - F1
     - In the sign-off run one offset sample (fast, sample 4) found its
       operating point only by ngspice's transient fallback, so a node may
       have started unsettled.
     - minor
     - Not mended. The sample's figures lie inside the others' spread.
     - offset bench (row static_phase_error), 20 samples at three corners.
   * - W1
     - A failed calibration or a lost reference lets the helper pull VCTRL
       to a rail. At fast, band 0, VCTRL 0 V the varactor's gate oxide
       reached 2.24 V, and no row covered VCTRL outside 0.4 to 1.4 V.
     - major
     - The varactor is two LVT pfet segments whose channels are biased
       from source followers that track the varactor threshold, and a
       pfet gated by VCTRL limits the upper channel bias near VCTRL 0 V
       (note on the varactor at the rails). vco_bands walks VCTRL from VDD
       to 0 V in every band and prints the worst device voltage and the
       least swing over it. In every failed state pll_ctrl now holds
       VCTRL_PRESET high and FLL_EN and SSPD_EN low, and the model's
       sequencer does the same (note on the failed state's preset).
     - cocotb cases reference_outside_bands, count_clock_stopped,
       helper_never_quiet and count_clock_resumed_after_restart check the
       preset and FLL_EN at CAL_FAIL (run logic/final, passed), and
       tests/test_model.py the model's sequencer. vco_bands (rows vco_stress, vco_stress_cold, vco_swing,
       vco_swing_cold): worst device voltage 1.827, 1.736, 1.915 and
       1.778 V at tt, slow, fast and slow at -40 °C, least swing 1.175,
       0.830, 1.457 and 0.866 V, met (runs vb/tt_a, vb/slow_a,
       bank/vb_fast, and the second CI run of this work). The crossings
       give 1.73 to 1.91 V and 0.87 to
       1.18 V (runs vbx/<crossing>).
   * - W3
     - The off bank bits' switch nodes rested near 0.2 V on a shared
       divider loaded by the on bits, swung to -0.38 V at fast, conducted on
       every negative peak and drifted the VCO by up to 3 ppm/ns from 100
       to 200 ns after start.
     - major
     - A 0.56 VDD level with 1 pF of MIM and one inverter a bit run from
       it, so on bits no longer load it; bias resistors scaled with the
       bit (note on the bank's off bits). The loop bench presets the
       bank's switch nodes with the VCO's other slow nodes.
     - vco_bands (rows bank_node_min, bank_node_min_cold, vco_drift,
       vco_drift_cold): least node 0.361, 0.455, 0.274 and 0.412 V, drift
       under 1e-10 ppm/ns at tt, slow, fast and slow at -40 °C, met. The
       crossings give 0.35 to 0.38 V and at most 0.045 ppm/ns. The model
       comparison at slow still misses (26.1 %, see M1).
   * - W8
     - At ss, 1.71 V, -40 °C K_vco fell to 18.8 MHz/V at the top of the
       window, and the transistor loop preset there did not settle within
       1 us.
     - major
     - The two-segment varactor of W1 spreads the C-V step over the
       window. vco_bands reads the lock band's K_vco in four 0.25 V
       segments of the window and prints their ratio. Nine attempts on
       the varactor's bias are recorded; at slow and -40 °C the upper
       follower runs out of headroom and the top segment still falls to
       about half the peak.
     - vco_bands (rows vco_kvco_ratio, vco_kvco_ratio_cold): 1.53, 1.64
       and 1.47 at tt, slow and fast, met; 2.54 at slow and -40 °C,
       missed and on the pending list. At the crossings 2.54, 2.00, 1.63
       and 1.48. The transistor loop at slow_cold (make loop_slow_cold,
       run bank/loop_slow_cold) locked in band 3: 0.66 ppm, 0.10 ps drift,
       settled 250 ns after the enables, no helper pulse, -50.6 dBc.
   * - W9
     - The first beta multiplier gave 13.4 to 33.0 µA at the crossings,
       so the helper pump ran 0.49 to 1.34 mA against 0.8 mA.
     - major
     - A beta multiplier in weak inversion with cascodes, its PTAT
       current on an n-diffusion resistor summed with a CTAT current from
       a pnp (note on the bias reference). The pump_bias bench drives the
       gm and helper pumps from the bias block. The dz, offset and
       helper_pump benches now take their currents from the bias block
       as well (see W4).
     - pump_bias (rows helper_current_min, helper_current_max and their
       cold twins): 0.759 to 0.810, 0.759 to 0.823, 0.778 to 0.840 and
       0.617 to 0.686 mA at tt, slow, fast and slow at -40 °C, met. At the
       crossings 0.617 to 1.009 mA, the two highest without a row (runs
       pb/<corner>).
   * - M1
     - On the mended VCO and bias the model bench's fixture deck fell back
       on the 20 ns transient operating point at fast, where the new bias
       is still starting, and stopped on a helper fixture with no up
       current; its band table, read 1 ns after each VCTRL step, put the
       lock band's K_vco at 65.5 MHz/V against about 97.
     - major
     - Nodesets on the bank's switch and bias nodes from the band, a run
       that falls back before its sweep ends is refused, and the band
       table holds each level 9 ns and reads its last 4.5 ns. The loop
       presets release the slow nodes four times instead of two (note on
       the model bench on the mended VCO).
     - model bench at fast (row lock_time) 2.59 us (run mb/fast); in the
       second CI run of this work lock_time 2.43, 3.07 and 2.59 us and
       model_agreement 9.1, 26.1 and 23.2 % at tt, slow and fast, both
       missed at slow (and model_agreement at fast) and on the pending
       list.
   * - W2
     - CLK_LOGIC is the reference divided by two, so a reference lost in
       lock froze pll_ctrl with LOCKED and CLK_READY high while the VCO
       ran free and the PFD, seeing no REFP, pulled VCTRL down.
     - major
     - A reference monitor clocked by CNT_CLK samples a two-bit Gray count
       of CLK_LOGIC/4 and, after three equal samples, holds the sequencer
       in reset asynchronously (LOCKED, CLK_READY, FLL_EN and SSPD_EN
       low, VCTRL_PRESET high) within 23.3 reference periods of the last
       CLK_LOGIC edge (20 in lock). It sets the sticky REF_LOST bit, and
       its release is synchronised to CLK_LOGIC, so the sequence restarts
       from the band search when the reference returns.
     - cocotb cases reference_stopped_in_lock (hold 89.5 and 87.5 ns
       after the last CLK_LOGIC edge), reference_returns (relock in band
       6), reference_gap_in_count_window and
       reference_lost_count_clock_dead (run logic/final, loop model,
       passed).
   * - X3
     - A monitor that samples a 50 MHz toggle of CLK_LOGIC on CNT_CLK
       reads it as stopped in every lock, because CNT_CLK is exactly half
       of CLK_LOGIC at a fixed phase. A single CLK_LOGIC/4 toggle still
       tripped 17 times in 256 cycles at that ratio with jitter (run
       logic/probe/one_toggle, on a copy).
     - major
     - The two toggles of the Gray count lie a quarter period apart, so
       one of them changes at every sample from 43 to 57 MHz at any phase
       (note on the monitor's single toggle).
     - cocotb cases lock_at_exact_ratio (15 phase and jitter settings, no
       trip) and search_at_count_clock_ends (43 and 57 MHz, counts within
       one of the expected, no trip), run logic/final, passed.
   * - W7
     - A count window whose CNT_CLK stopped with the gate open left the
       counter busy, and after RESTART a resumed count read 707 against
       500.2 and the search ended in band 9 with CAL_FAIL (run
       logic/probe/no_drain, on a copy). SLIP trips at +62 ps but -106 ps,
       because the helper's least up and down pulses differ.
     - minor
     - A search opens a window only once the counter reports idle, under
       the watchdog (note on the count after a stopped clock). The SLIP
       bit's two trip points, +(D - o + p_up) and -(D + o + p_down), are
       given in the logic's README instead of matching the pulses, which
       would need a change of the helper PFD.
     - cocotb case count_clock_resumed_after_restart (run logic/final,
       passed).
   * - W4
     - The dz bench drove the divider from an ideal 0.5 V tank, the
       offset bench from an ideal tank at VDD/2 with an ideal 20 µA
       IB_GM, outbuf from a typed swing, and the model bench drove the
       helper pump from ideal edges, so helper_idle, static_phase_error
       and the duty rows were signed off on stand-ins.
     - major
     - dz drives pulser, div_buf, div16 and pfd_dz from vco_core with its
       coil, the sampler, gm_pump and out_buf, with IB_CP and IB_GM from
       the bias block, in the band the search picks (note on the dz bench
       on the VCO). offset and outbuf measure the tank's amplitude and
       common mode on the loaded VCO core in the lock band in every
       sample and drive their blocks at them, offset with IB_GM from the
       bias block (notes on the offset bench's real drive and on the
       outbuf drive). The model bench and helper_pump drive helper_cp
       through pfd_dz from the bias block (note on the helper on the real
       drive).
     - dz (rows dead_zone, helper_idle, and the project row
       helper_idle_mismatch with three samples a corner): idle margin
       42.5, 49.9 and 17.9 ps at tt, slow and fast, least over the
       samples 32.7, 36.4 and 14.4 ps (runs dz/fin2_tt, dz/fin2_slow,
       dz/smp3_*). offset (row static_phase_error): -1.79 to -0.92,
       -1.42 to -0.10 and +1.22 to +2.01 ps nominal (runs offset/m2_*),
       -5.09 to -3.69 ps at slow on the stand-in. outbuf (rows
       duty_trimmed, duty_untrimmed, outbuf_idle): 49.96, 49.88 and
       50.02 % trimmed (runs outbuf/final_*). The sign-off run's figures
       are in the README.
   * - Y1
     - On the real helper drive pfd_dz's slower edges lengthen every lost
       width by 7 to 10 ps, and at slow the up pump's loss at the lock
       point (31.9 ps) exceeded the least UPD pulse that the dead-zone fit
       gave (30.8 ps), so 155 of 299 model starts stalled and lock_time
       read 7.5 µs (run model/new_model_slow).
     - major
     - The dead-zone fit reads pulses of 80 to 300 ps, since on the real
       drive pulses under about 100 ps shrink faster than the phase and
       mismatch adds 30 to 35 ps runts. The least pulse is then 44.9 ps
       and every start locks. The helper's up-pulse stretch is not yet
       re-sized for the longer loss.
     - model bench at slow (row lock_time) 3.07 µs, every start locked
       (run model/new_model_slow2), still on the pending list as before.
   * - Y2
     - On the real drive the helper stays quiet over the fitted dead zone
       D plus the PFD's narrowest pulse (50 to 100 ps), wider than D. At
       slow that window's outer half-width plus \|o\| reached 191 and
       192 ps in two of three mismatch samples, against 156 ps, so the
       helper could hand over next to the sampler's neighbouring lock
       point. The rows judge D as the specification defines it.
     - major
     - Not mended. The handover sequences on measured gains at every
       corner come with the loop's redesign for 4 MHz.
     - dz prints the inner and outer bounds of the quiet window (runs
       dz/smp3_slow); no row holds them yet.
   * - Y3
     - In the CI run of this work the loop bench's presets at fast gave a
       secant gain of 54 MHz/V against 96 from the probe and left the free
       VCO 362 ppm off before the enables, and the model comparison read
       65.4 % against 23.2 % before.
     - major
     - The secant came from the sampler's pull on the tank, which differs
       between the two free runs' sampling phases (note on the cause of the
       model's miss), not from the settling run. Closed by X4: the model is
       compared on ten transistor cycles from lock, and K_vco comes from a
       settled lock run.
     - loop bench at fast (row model_agreement), see X4.
   * - W10
     - The strobe's high time follows gate delay, 239 to 407 ps against
       312.5 ps; pfd_dz and helper_cp draw 2.25 mW at tt against 0.5 mW
       budgeted; a 40/60 reference duty moves the REF_IN-to-hold delay.
     - minor
     - The spur was run at slow and -40 °C (W8's loop run, -50.6 dBc).
       The power table is restated from measured blocks (README). The
       offset bench prints the hold delay at 40, 50 and 60 % duty (note
       on the reference duty).
     - helper_pump at tt: pfd_dz 0.12 mW and helper_cp 1.74 mW idle with
       FLL_EN high (run model/hp_tt2). offset: hold delay 736.0, 755.2 and
       782.7 ps at 40, 50 and 60 % at tt, 955.1, 977.8 and 1016.2 ps at
       slow, 559.8, 578.0 and 599.4 ps at fast (runs offset/m2_*).
   * - W5
     - The bandwidth and the slip pulled against each other: 4 MHz needed
       about half the detector gain, and the slip about twice the gm
       pump's 15.4 fC a period.
     - major
     - The gm pump is a degenerated pair with a tail on each side and a
       25 kOhm resistor between the sources, folded into +-80 uA legs, so
       its limit is set apart from its gain (note on the degenerated
       pump). C1 is 35.5 pF.
     - model bench at every corner (rows crossover_typical, crossover,
       phase_margin and their cold rows): 3.99, 4.16 and 3.23 MHz with
       55.2, 51.4 and 54.8 degrees at tt, slow and fast, and 4.25 MHz with
       52.2 degrees at slow and -40 °C, on the +-120 uA legs and 33 kOhm
       (CI run of the work on the acquisition, see Z1 and Z3).
   * - W6
     - The logic's loop ran on a gain set typed in from one earlier run,
       so a pump change left the logic rows judging the old pump.
     - major
     - The model bench runs the handover and one-period slips each way at
       eight delays into a window on the model's sequencer with the
       corner's measured gains. params.typical() was retyped from the
       model bench on the new pump (run lead/model_tt, 20.5 kOhm, before
       the resistor's last step).
     - row model_failed_sequences at every corner: 0 of 26 at tt, slow and
       fast and at slow and -40 °C (CI run of the work on the acquisition);
       logic bench 0 of 27 (the same CI run).
   * - X1
     - A one-period slip still ended in loss of lock, and the model's flag
       tripped later than the circuit's.
     - major
     - LOSS_FLAGGED_WINDOWS is four, set from the bursts after a slip at
       every corner (note on the loss count). The model's flag trips at
       the margins beyond D that a fixture of the model bench measures
       (about 30 ps at every corner), not at D as the review read it.
     - cocotb slip cases and row model_failed_sequences. The fixture found
       a band of 12 to 23 ps between the flag and the first pump pulse in
       which an acquisition can park with the flag set and no charge
       moving, mended under Z2. lock_time reads 2.27, 2.91 and 2.43 µs at
       tt, slow and fast with every start locked (CI run of the work on the
       acquisition).
   * - X2
     - A plain rescale of the pump to twice the current at half the gain
       would cost four times the phase from its zero-input current.
     - major
     - The limit comes from the fold's legs, apart from the pair's gain,
       and the cascoded output mirrors hold the zero-input current over
       the window.
     - offset bench, 20 samples at every corner (row static_phase_error):
       -5.30 to +3.50 ps at tt, -8.62 to +4.84 ps at slow and -3.01 to
       +4.38 ps at fast on the +-120 uA legs (CI run of the work on the
       acquisition, see Z3).
   * - X4
     - With the two-run scheme a comparison against the settling run would
       compare the model with an oscillator fitted to the same benches.
     - major
     - model_error_pct compares the model with ten transistor cycles after
       a 15 ps reference step from lock, never with the behavioural run.
       The model bench pins K_vco at a settled lock run on the band in use.
       The model's miss at slow and fast comes from the sampler's pull on
       the tank (about -4.3 ppm a ps at slow and +7.6 at fast), which the
       model has no path for (note on the cause of the model's miss).
     - loop bench at every corner (row model_agreement): 2.4, 25.4 and
       13.1 % at tt, slow and fast (CI run of the work on the acquisition),
       pending at slow, see Z1 and Z6.
   * - X5
     - A spur read from cycles that are still correcting.
     - major
     - The spur comes from ten transistor cycles at the settling run's
       lock point, and the bench prints no spur where they moved more than
       1 ps.
     - loop bench (row reference_spur): -52.4, -49.1 and -48.2 dBc at tt,
       slow and fast (CI run of the work on the acquisition).
   * - Z1
     - The phase margin at slow was read on a model without the sampler's
       pull, the varactor's lag and the pump's memory, which a sampled-loop
       script put at about 43 degrees together.
     - major
     - The strobe still follows gate delay. The model bench measures the
       pull that remains on the whole deck (two short free runs from the
       settled presets with the reference 45 ps apart and the pumps off),
       the varactor's lagging part at the settled lock run and the pump's
       memory in its fixture, and the model carries all three. Every model
       row is judged on that model. The gm pump's source resistor went to
       33 kOhm for the margin at slow (note on the charge limit at fast).
     - model bench at every corner and at slow and -40 °C (rows crossover,
       phase_margin and their cold and typical rows): 3.99, 4.16 and 3.23 MHz with 55.2, 51.4 and 54.8 degrees at tt, slow and fast, and 4.25 MHz with 52.2 degrees at slow and -40 °C, with pulls of +0.04, -3.26 and +1.58 ppm a ps (runs
       lead/model_*). Loop bench (row model_agreement): 2.4 %
       at tt and 13.1 % at fast met, 25.4 % at slow missed and pending (CI
       run of the work on the acquisition).
   * - Z2
     - HELPER_FLAG set 12 to 23 ps of error before the helper pump moved
       charge, so an acquisition could park with the flag set and no
       charge moving, and a second park ended in CAL_FAIL.
     - blocking
     - The flag is set from copies of helper_cp's input chains, so it sets
       only where the pump's switches open (note on the flag and the pump's
       cut-off). The model's sequences run past twice
       ACQUIRE_LIMIT_CYCLES plus a search, include parked starts and count
       CAL_FAIL as a failure. The sequencer hands over at the first
       expiry as a backstop (the logic's README).
     - row flag_gap at every corner: -5, -5 and -2.5 ps at tt, slow and fast and -5 ps at slow and -40 °C (runs lead/model_*). Rows lock_time and lock_time_cold: 2.27, 2.91 and 2.43 µs with every start locked, met; 3.19 µs at slow and -40 °C with every start locked, pending. Logic bench
       case parked_helper_locks, 0 of 27 failures (run logic_final).
   * - Z3
     - The pump window follows gate delay, so the charge limit was least at
       fast (31.9 fC against about 62 fC needed for a late slip), and one
       slip at fast ended in a loss of lock.
     - major
     - The gm pump's legs went to +-120 uA with a 33 kOhm source resistor.
       Legs of +-160 uA put the static phase error at slow past 10 ps at
       the resistor that the margin there needs (note on the charge limit
       at fast). The window was not re-timed.
     - row model_failed_sequences: 0 of 26 at every corner and at slow and -40 °C (runs lead/model_*),
       limit 237, 195 and 76.4 fC at tt, slow and fast. Row static_phase_error, 20 samples a corner: -5.30 to +3.50, -8.62 to +4.84 and -3.01 to +4.38 ps at tt, slow and fast
       (runs lead/offset_*). pump_bias at the four crossings reads gm pump
       limits of 55 to 74 µA at full-scale input (crossings note); the model
       bench was not run at the crossings.
   * - Z4
     - CLK_READY fell only at the end of a flagged lock window, up to a
       whole window after the flag.
     - major
     - CLK_READY falls on the third CLK_LOGIC rise after HELPER_FLAG in
       lock (at most 30 ns) and returns after the next quiet window. The
       window count still decides a loss of lock.
     - cocotb case ready_latency_across_window, disturbing the lock at
       every position in a window (run logic_final).
   * - Z5
     - The model's sequencer kept its acquisition timer running where the
       RTL restarts it.
     - major
     - The model's sequencer restarts the timer on each entry to ACQUIRE,
       as the RTL does.
     - cocotb case acquire_timer_after_long_lock, the model and the RTL
       through the same loss of lock after a long lock, state by state
       (run logic_final).
   * - Z6
     - The loop bench's comparison built its own gain set, with the
       amplitude from the tank's slope, so it judged another model than
       the one whose rows are signed off.
     - major
     - The comparison takes the model bench's set, measured by the model
       bench's own fixtures on the loop bench's band in a process beside
       the two runs. Only the step's start comes from the transistor run.
     - loop bench at every corner: the comparison's crossover and margin
       equal the model bench's (5.01 MHz and 53.2 degrees at tt on the
       +-160 uA pump with 25 kOhm, runs lead/loop_tt and lead/model_tt of a
       first set, no longer kept).
   * - Z7
     - The helper's idle margin at fast rested on three samples and a dead
       zone under the plan's.
     - major
     - Eight samples a corner on a shorter dz run. Re-centring D with
       15.5 um resistors met the row (least margins 55.7, 27.7 and
       39.3 ps, runs s8_*) but put the helper's first charge past half a
       VCO period at slow and -40 °C, where 60 starts did not lock, since
       the helper pump passes no pulse under about 60 to 100 ps. The
       resistors went back to 8 um (note on the idle margin at fast).
     - row helper_idle_mismatch, eight samples a corner at 8 um: least
       margins 35.1, 34.7 and 16.3 ps at tt, slow and fast (CI run of the
       work on the acquisition).
   * - Q1
     - The helper pump swallowed pulses up to 120 ps at slow, so its
       zero-charge window reached ±164 ps.
     - major
     - dfrbp_2 flops, a down stretch and 15.5 um resistors. The dz bench
       reads the charge window.
     - rows dead_zone, dead_zone_cold and helper_idle_mismatch
   * - Q2
     - A code trimmed at 27 °C and 1.8 V misses 49 to 51 % at 125 °C and
       1.71 V.
     - minor
     - Documented in both READMEs. Writing RESTART trims again.
     - none, documents only
   * - Q3
     - Kit cells as drawn made the replica 50 to 67 ps slow; the window
       reached 177 ps past the lock point at slow.
     - major
     - Replica of own devices; dz bench takes drawn kit cells.
     - faults replica_kit_cells and replica_kit_cells_cold; runs r38a/dz_*
