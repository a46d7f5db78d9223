Design review
=============

The architecture was reviewed before any circuit was designed, and again after a
second reading of the plan against the specification. Each row below is a fault
that was shown with a failing case, the fix taken into the plan, and the test or
run that covers it. A row marked "not built yet" is open, and the part it needs
stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss and N = 22 a search that keeps the last band below 8N picks a band
       that needs fine code 134, so the code rails and the same search repeats
       without raising cal_fail.
     - high
     - The search keeps both bracketing counts and takes the nearer band. The
       fine span is designed to 1.5 band steps. Two reruns without lock raise
       cal_fail.
     - Not built yet (band search and model sweep).
   * - 2
     - Acquire took 290 to 900 cycles, so relock took 16 to 20 us and lock at
       ss about 30 us.
     - high
     - The prescaler, swallow counter and TDC restart on a ckr edge (the logic
       releases div_rst on a rising ckr edge). Acquire gains come from a table
       indexed by band, with KI = KP / 8, and Acquire ends on abs(e) <= 3 for 8
       cycles.
     - Restart on a ckr edge: loop bench. Acquire and its lock and relock
       times: not built yet (sequencer and model).
   * - 3
     - A TDC code of sign times stages passed has a zero bin two LSB wide, and
       the locked loop limit-cycles across it (26 ps rms at ss).
     - high
     - Mid-rise code e = s (2m + 1) in half LSBs with matched start and stop
       paths.
     - RTL decode tests (``tests/rtl``). TDC transfer at tt: rows
       tdc_zero_bin, tdc_code_plus and tdc_code_minus of the tdc bench. Jitter
       row: not built yet.
   * - 4
     - With the code applied half a cycle after the sample, alternating trim
       kicks are invisible and G reads 0.05 whatever it is.
     - high
     - Pseudo-random kicks held for whole cycles, correlated with e one cycle
       later.
     - Not built yet (trim and logic bench).
   * - 5
     - A 5-bit bank can't span the ring's corner spread at the planned fine
       gain: bands leave gaps (overlap -22 %).
     - high
     - Bias holds the spread within 1.7, the bank ratio is at least 2.3, and K
       is 0.25 to 0.6 MHz.
     - dco bench band map (rows dco_low, dco_high, dco_overlap) at tt, ss and
       ff.
   * - 6
     - The accepted range of G (0.15 to 0.75) excluded the plan's own corners
       (0.12 at ss, 0.93 at ff).
     - medium
     - G is accepted from 0.05 to 1.5 and E runs from 1 to 7.
     - E from 1 to 7 in the register block. Trim acceptance: not built yet.
   * - 7
     - After standby the PFD held one edge, so every later pair read full
       scale with the wrong sign.
     - medium
     - vettra_tdc and vettra_prescaler have rst, held in standby and released
       on a ckr edge.
     - rst ports in both blocks, released by the logic on a ckr edge (loop
       bench). Standby cases: not built yet.
   * - 8
     - At ff the search's first trial could run the DCO above the prescaler's
       range, misdivide and move to faster bands.
     - medium
     - The prescaler covers its corner's band map with 10 % to spare, the
       count saturates, and ckp is timed at 200 MHz.
     - prescaler bench range against the dco bench map. Saturating search and
       flow timing: not built yet.
   * - 9
     - Model agreement compared two limit cycles, so two seeds differed by 27
       to 58 % of the step.
     - medium
     - A step of 8 TDC LSB, compared until both runs stay within 2 LSB.
     - Loop bench starts with an 8 LSB step. Model comparison: not built yet.
   * - 10
     - The benches came to about 200 CPU-minutes with faults.
     - medium
     - Loop run of 1.5 us and at most 20 CPU-minutes, faults on the shortest
       bench, 180 CPU-minutes in all.
     - CI prints each bench's CPU time and the total.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A gain trim that correlates 64 cycles of a 127-cycle sequence leaves
       partial correlations of the loop's own response, about 27 % rms error
       on G against the 4 % budget.
     - high
     - Use a 63-cycle sequence, let it run about 20 cycles, then correlate over
       exactly one period. Check the 4 % with noise over many starting phases.
     - Not built yet (trim).
   * - 12
     - The loop can lock half a band step off centre with a quarter step of
       fine range left, so a drift of about 13 C from lock rails the code and
       costs a relock.
     - high
     - Recentre while tracking with auxiliary DCO current steps, and run a
       model case that drifts across -40 to 125 C without losing lock.
     - Not built yet (recentring and model).
   * - 13
     - At ss the jitter makes the locked TDC a sign detector with 1.7 times the
       trimmed gain, so the bandwidth reaches about 5.3 MHz.
     - high
     - Scale the e = +-1 codes by a band-indexed factor, and measure bandwidth
       on the noisy model in lock with small phase modulation.
     - Not built yet (model).
   * - 14
     - No transistor bench toggles mc, so a late mc at N = 21 could divide by
       11 twice and lock at the wrong frequency.
     - high
     - The prescaler states where it samples mc. Its bench alternates mc every
       ckp cycle at the earliest and latest arrival and requires a count of 21.
     - Row prescaler_alternate (prescaler bench, every corner). Flow
       constraint on mc: not built yet.
   * - 15
     - Waking from standby after a ratio change, or during the first trim,
       skips search and trim with codes or gains that were never valid.
     - medium
     - A calibration-valid flag, set by a good trim and cleared by reset, ratio
       change or loss of lock. Standby freezes the sequencer. Waking with the
       flag clear starts at band search.
     - Not built yet (sequencer).
   * - 16
     - A duty bench driven by an ideal 50 % source never sees the DCO's own
       duty error, so a 45 % ring passes at every corner.
     - high
     - The duty bench drives the corrector from the transistor DCO at 1.00 and
       1.10 GHz, and the correction range is stated.
     - Rows duty and duty_mismatch of the duty bench, which drives the
       corrector from vettra_dco. The mismatch samples measure near 1.10 GHz
       only. The correction range (31 to 67 % input duty) comes from an
       open-loop sweep.
