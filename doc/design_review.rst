.. ===========================================================================
.. design_review.rst  review table of the todsspll plan
.. ===========================================================================

Design review
=============

The plan was checked before design by reading and hand calculation, and a
second reading added three cases. The table below lists each fault with its
failing case, its severity, the fix taken and the test or run that covers it.
A test that belongs to work not yet built is marked as not yet run. Figures
in the table come from the sign-off run on the schematic (the run named in the
README), except those of S1, which come from a hand run of the sampler on the
schematic at tt.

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
     - dz bench at three corners (rows dead_zone and helper_idle): the idle
       margin is 60 ps at tt and 56 ps at fast but -9.8 ps at slow, where the
       RC dead zone reaches 149 ps, so that row stays on the pending list. The
       loop bench runs with FLL_EN high and counts no helper pulse in the
       last 40 cycles at any corner. The model sweep and the cocotb handover
       case are not yet run.
   * - R2
     - A 50 MHz count clock sampled by the 100 MHz logic clock folds every
       count above the target back below it, so the band search walks to the
       wrong end and sets the calibration-failed flag.
     - blocking
     - The band counter runs on CNT_CLK itself, with the window gate and a
       done flag crossing through two-stage synchronisers.
     - cocotb cases at 3.10, 3.30 and 3.42 GHz and the flow's timing of
       CNT_CLK. Not yet run: the logic is not written.
   * - R3
     - Handover and lock windows of 64 logic cycles, with a slow helper,
       put LOCKED well past 3 us.
     - blocking
     - Windows of 16 logic cycles, handover after two quiet windows, LOCKED
       after four more, and a 0.8 mA helper pump.
     - Model bench sweep of start errors and phases (lock_time row), and a
       cocotb count from FLL_EN to LOCKED. Not yet run: the model and logic
       are not written. The helper pump is built at 0.8 mA.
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
     - spur bench in lock at three corners (row reference_spur): -50.3 dBc
       at tt and -49.9 dBc at fast, but -40.9 dBc at slow, which stays on
       the pending list. The fault that removes the dummy sampler is not yet
       planted.
   * - R6
     - The full duty SAR in the deck and a loop bench that repeats every
       block measurement overrun the CI time.
     - major
     - One short transient a trim code with SAR decisions taken in Python,
       one ngspice call for the block measurements of the loop, and the
       two-run scheme for any corner whose deck exceeds 25 minutes.
     - Bench wall times are recorded from the CI run. The outbuf bench is
       not yet built.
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
     - duty_det is built that way. The check of the RTL's decisions against
       recorded bench decisions is not yet run: the logic is not written.
   * - S3
     - LOCKED rises before the duty calibration, so the converter starts
       sampling while the trim is still moving the duty cycle by several
       percent.
     - major
     - A CLK_READY output, set when the loop is locked and the trim is
       final, cleared on loss of lock or recalibration. The converter waits
       for it.
     - Not yet built: CLK_READY is a port of pll_ctrl, which is not written
       (listed in signoff/pending).
