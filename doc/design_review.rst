Design review
=============

Vettra's plan was reviewed before any circuit was designed, then read again
against the specification, reviewed again once the plan had changed after the
first transistor loop, and finally checked against the netlists and runs of
that first loop. Each row below is a fault that was shown with a failing case,
the fix taken into the design, and the test or run that covers it.

Bench rows are named as in ``signoff/vettra.toml`` and run at tt, ss and ff
unless a corner is named. The block and loop benches simulate the schematic,
and the model bench fits its model to the schematic's blocks at the same
corner. You can run one of them with
``signoff sim signoff/vettra.toml BENCH --corner tt``. Logic bench cases are
named as ``tests/logic/run.py`` prints them. That bench closes the loop around
the model's blocks with plants typed in from the dco bench's band maps
(``tests/cases/logic_plants.json``), so its cases are model runs at those
plants and not at a corner fitted in the same run. RTL tests are named by the
check that ``tests/rtl/run.sh`` prints. The model bench's lock, relock, standby and spur runs have noise off, and its
noise runs carry the estimate of every source.

A row that says "not built yet" is covered only in the part named before it.
The missing part stands in ``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss and N = 22, with K = 0.3 MHz and 20 % overlap, a search that
       keeps the last band below 8N picks a band that needs fine code 134.
       The code rails at 127, loss of lock reruns the same search, and
       cal_fail never rises. About 40 % of band positions fail this way.
     - high
     - The search keeps both bracketing counts and takes the nearer band.
       The fine span is designed to 1.5 band steps. Two reruns without lock
       raise cal_fail.
     - RTL tests ``search chooses the nearer slower band`` and ``search
       chooses the nearer faster band``. Logic bench cases ``lock_*`` (G from
       0.10 to 1.5 on the ss, tt and ff maps at N = 20, 21 and 22), which
       fail when the search keeps the farther band, and ``gap``, where a
       target between two bands must raise cal_fail after two reruns. Row
       lock_time of the model bench, whose runs move the target across one
       band step in four points at each N with two seeds. The least fine
       span measures about 1.6 band steps (row 5). ``make sweeps`` moves the map
       across two band steps in 1 MHz steps at every corner and N
       (``doc/sweeps.md``).
   * - 2
     - Gains safe for the largest G moved the phase 41 ps a cycle at
       saturated e, and nothing aligned the divider after the search.
       Acquire took 290 to 900 cycles, so relock took 16 to 20 us and lock
       at ss about 30 us.
     - high
     - The prescaler, swallow counter and TDC restart on a ckr edge at the
       start of Acquire. Acquire gains come from a table indexed by band
       with KI = KP / 8, and Acquire ends on abs(e) <= 3 for 8 cycles within
       150 cycles. Loss of lock is armed in Track only.
     - Rows lock_time and relock_time of the model bench (every N, four map
       positions across a band step and two seeds for lock, relock from
       N = 20 to 22 at two positions and two seeds). Logic bench cases
       ``lock_*`` and ``ratio_*``, which require lock within 20 us and
       relock within 15 us. The restart on a ckr edge is checked by RTL tests
       ``test mode div_rst released on the third edge`` and ``swallow S=2
       divides the first two prescaler cycles by 10``, and the loop bench
       starts the transistor loop from that release. Acquire's limit of 150
       cycles is its exit (row 21). ``make sweeps`` repeats lock at every
       N and relock from 20 to 22 over 50 seeds of starting phase at every
       corner, and relock over every change of N.
   * - 3
     - A code of sign times stages passed has a zero bin two LSB wide (90 ps
       at ss). The locked loop limit-cycles across it at 0.05 to 2 MHz, with
       26 ps rms at ss, 17 at tt and 12 at ff.
     - high
     - A mid-rise code, e = s (2m + 1) in half LSBs, with matched start and
       stop paths.
     - Rows tdc_zero_bin, tdc_code_plus and tdc_code_minus of the tdc bench,
       from a sweep of plus and minus 1.35 tau around the lead flip, and rows
       tdc_monotonic, tdc_reach, tdc_full_scale_plus and tdc_full_scale_minus
       over plus and minus 3.2 tau and at 22 tau beyond the line, with the
       widest and narrowest bins printed. RTL
       tests ``decode m=0 lead=1`` and ``decode m=0 lead=0`` and the other
       decode checks. The loop bench's own TDC sweep reaches plus and minus
       9 tau in steps of 0.75 tau and fails on a code that falls away from
       zero, but it judges no bin width. Row jitter of the model bench with the noise estimate, at every corner.
   * - 4
     - With the code applied half a cycle after the sample, a kick of +d then
       -d moves the sampled phase once and then not at all. The trim read G
       as 0.05 whatever it was, so it either raised cal_fail at every corner
       or set KP near 4, which is unstable at ff.
     - high
     - Pseudo-random kicks of plus or minus d, held for whole cycles and
       correlated with later values of e. The correlation is G d / 2
       whatever the loop's gains are, and a negative one is a calibration
       failure.
     - Logic bench cases ``trim_g012_1`` to ``trim_g012_6``,
       ``trim_g038_1`` to ``trim_g038_6`` and ``trim_g093_1`` to
       ``trim_g093_6``, each of which must trim KP G to 0.204 to 0.226 with
       reference and DCO jitter on, at six map positions across a band step.
       RTL tests ``trim G 0.31, t_d/T -0.30 reads G = 1285/4096`` and the
       other known answers from G = 0.05 to 1.53, and ``trim fails on a
       negative lag-1 correlation``.
   * - 5
     - The kit's inverter delay doubles from ff to ss, so each corner needs a
       tuning ratio of 2.44. A 5-bit binary bank then has a top step of
       4.4 %. At the planned K of 0.3 MHz the bands leave gaps (overlap
       -22 %), and keeping the overlap would leave ff's lowest band at
       1.24 GHz.
     - high
     - The bias holds the ring's spread within 1.7 at fixed codes, the bank
       ratio is at least 2.3, each corner's map reaches 0.90 and 1.22 GHz,
       and K is 0.25 to 0.6 MHz. A sigma-delta dither unit on the fine LSB is
       added only if fine-code quantization exceeds 4 ps.
     - Rows dco_low, dco_high and dco_overlap of the dco bench (schematic,
       ``signoff sim signoff/vettra.toml dco --corner C`` on this version).
       The map reaches down to 0.797, 0.742 and 0.869 GHz and up to 1.332,
       1.267 and 1.409 GHz at tt, ss and ff, and adjacent bands overlap by
       62 to 69 % of a step.

       The measured fine gain K at band 16 is 0.428 MHz per LSB at tt, 0.380
       at ss and 0.478 at ff (printed as k_mhz, held by no row), which is
       4.1 to 4.5e-4 of the frequency per LSB. K is set by the steering DAC's
       unit current times the ring's current-to-frequency gain at the band
       in use, so it scales with the band. One auxiliary unit is 15.81 to
       15.95 fine LSB (row aux_step_lsb).

       The fine-code quantization at about 0.45 MHz per LSB gives about 2 to
       3 ps rms against the 5 ps budgeted for it. This is an estimate from
       the LSB's size, not a model run with noise, and no dither unit is
       fitted on its strength. The tail current's noise at 1 MHz is 66 to
       113 pA/rtHz over the corners (printed as tail_noise_pa). Its jitter
       is not estimated yet, so the DCO's whole share of the budget is not
       known (``vettra:spec:jitter``, ``budget``).

       The crossings run outside CI (``doc/corners.md``) break the plan's
       spread of 1.7: across them the frequency at a fixed code spreads by
       2.13, so the lowest band is 1.032 GHz with low R and C at tt and
       1.097 GHz at ff, 125 C, 1.71 V, and the highest is 0.881 GHz at ss,
       -40 C and 1.130 GHz with high R and C. This is listed as
       ``dco_range_crossings``. The
       planted fault ``tests/faults/dco_fine_msb_quarter.patch`` gives the
       fine DAC's MSB a quarter of its weight; the model inherits it from
       the bit measurement, and row lock_time fails at tt and ss (lock_us
       printed as 1000, ``signoff sim`` of the model bench on a patched
       copy).
   * - 6
     - The plan's extremes give G = 0.12 at ss (N = 22) and 0.93 at ff
       (N = 20), outside the 0.15 to 0.75 it accepted, so those corners
       would raise cal_fail.
     - medium
     - G is accepted from 0.05 to 1.5, and E runs from 1 to 7.
     - Logic bench cases ``lock_ss_g010_n20`` (G = 0.10),
       ``lock_ff_g100_n21`` (G = 1.0) and ``lock_ff_g150_n22`` (G = 1.5)
       must lock, and ``g_low`` (G = 0.04) and ``g_high`` (G = 2.0) must
       raise cal_fail with the trim as its cause. RTL tests ``trim fails
       below G = 0.048`` and ``trim fails above G = 1.56``.
   * - 7
     - With no reset, the PFD waits through standby with one edge pending.
       After wake-up every reference edge pairs with the wrong divider edge,
       loss of lock fires and the search discards the kept codes.
     - medium
     - vettra_tdc and vettra_prescaler have rst, held in standby and
       released on a ckr edge, so the first divider edge lands within about
       1.5 ns. Wake-up goes through Acquire with no search and no trim.
     - Logic bench case ``standby_offsets``, which wakes from Track with the
       first pair at its own offset and moved to -5, 0 and +5 ns, and
       requires lock within 2 us with no search, trim or loss of lock and the
       band kept. Cases ``standby_startup`` to ``standby_track`` require
       every code, gain and the flag to hold through standby. RTL tests
       ``wake relocks through Acquire and Track only`` and ``wake relock
       within 100 cycles (2 us)``. The model bench's own standby runs (the
       stretch row standby_relock) wake at their natural offset only. On
       transistors the loop bench starts from an rst release on a ckr edge.
   * - 8
     - At ff band 16 at fine 64 sits near 1.4 to 1.5 GHz. A prescaler above
       its range misdivides, the count reads low, and the search moves to
       faster bands and raises cal_fail although slower bands would lock.
     - medium
     - The prescaler's range covers its corner's whole band map with 10 % to
       spare, the search count saturates, and ckp is timed at 200 MHz.
     - Rows prescaler_low, prescaler_high and their mismatch rows of the
       prescaler bench, against the dco bench's row dco_high at each corner.
       The model bench probes the prescaler at 1.1 times its own measured map
       top at each corner and carries any lower top into the model. The
       model's prescaler misdivides above its top
       (``tests/test_model_run.py``), and logic bench case
       ``prescaler_low`` (a tt plant whose prescaler fails at 1.12 GHz)
       requires lock on frequency or cal_fail and never a false lock. Logic bench case
       ``prescaler_misdivide_ff`` runs it on an ff plant whose prescaler fails at
       1.20 GHz, inside the map. ckp is timed at 200 MHz by the flow bench. The count's
       saturation has no test of its own.
   * - 9
     - After a 150 ps step settles, each run sits in its own limit cycle,
       and two model runs that differed only in seed differed by 27 to 58 %
       of the step.
     - medium
     - The step is 8 TDC LSB of that corner, and the comparison covers the
       transient until both runs stay within 2 LSB.
     - Test ``test_two_seeds_score_below_five_percent`` in
       ``tests/test_model_run.py`` makes two model runs of an 8 LSB step on
       the typed tt blocks that differ only in seed, and holds their
       difference below 5 %. Row model_agreement of the loop bench,
       which starts the transistor loop and the model from the same 8 LSB
       first pair, reads 12.5 % at tt, ss and ff
       (N = 22, ``signoff sim signoff/vettra.toml loop --corner C``, schematic),
       one code of e.
   * - 10
     - The benches came to 167 CPU-minutes before faults and about 200 with
       them, against 150, and each loop run was within 5 minutes of the
       30-minute time-out.
     - medium
     - The loop's transistor run is at most 1.5 us and 20 CPU-minutes,
       mismatch samples run only the short measurement, faults aim at the
       shortest bench, and the whole budget is 180 CPU-minutes.
     - The CI script prints each bench's CPU time, the total and its own
       wall time at the end of every run, faults included, and does not fail
       on the total. The loop bench prints its transistor run's CPU time
       (transient_cpu_min): in ``signoff sim`` runs of the loop bench at tt,
       ss and ff the run is 1.38 us and took 20.8 to 25.1 CPU-minutes a
       corner, 24.4 to 28.8 for the whole bench, and 26.4 to 30.1 in a CI run
       with the other benches beside it, over the plan's 20 (listed as
       ``loop_cpu``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A gain trim that correlates 64 cycles of a 127-cycle sequence leaves
       partial correlations of the loop's own response, about 27 % rms on G
       against the 4 % budget.
     - high
     - Superseded by row 17.
     - Logic bench cases ``trim_g*`` (row 4), 18 trims with noise from six
       starts at each of three values of G. The spread of G over many start
       states is not measured, since each trim is only held to its own
       limits.
   * - 12
     - The loop can lock half a band step off centre with a quarter step of
       fine range left, so a drift of about 13 C from lock rails the code and
       costs a relock.
     - high
     - The auxiliary DAC recentres the fine code in Acquire and Track.
     - Row aux_step_lsb of the dco bench (row 5). Logic bench cases
       ``drift``, where the ss plant's ring drifts 5 % over 1000 cycles in
       Track and lock must hold with no search, and ``wake_followed``, where
       a 6 % drift in standby must be followed by aux with no search. RTL
       tests ``drift in Track moves aux up and down and keeps lock`` and the
       recentring checks. Row drift_locked of the model bench ramps the
       DCO over its measured shift from -40 to 125 C at tt, and is missed
       (``vettra:spec:drift_locked``): the ring moves by 1.47 at a fixed code,
       far beyond fine code and aux. Row drift_recentring holds lock through
       a ramp of plus and minus 3 % at the same rate. Logic bench cases
       ``aux_high_track``, ``aux_low_track``, ``aux_high_wake`` and
       ``aux_low_wake`` take aux to its rails and then past them.
   * - 13
     - At ss the jitter makes the locked TDC a sign detector with 1.7 times
       the trimmed gain, so the bandwidth reaches about 5.3 MHz.
     - high
     - The e = +1 and -1 codes are weighted by w, measured in lock (row 19).
     - RTL tests ``w measured as 0.5 for a lag-1 gain twice the trimmed
       one``, ``w measured in lock, lock held`` and ``lock holds with w
       applied``. The model bench prints a linear bandwidth from the trimmed
       KP and the fitted G (linear_bandwidth_mhz), which is not the row. Row bandwidth, measured in lock on the noisy
       model, is missed at every corner after three recorded attempts
       (``vettra:spec:bandwidth``).
   * - 14
     - No transistor bench toggles mc, so a late mc at N = 21 could divide
       by 11 twice and lock at the wrong frequency.
     - high
     - The prescaler samples mc on the input edge that raises ckp. Its bench
       alternates mc every ckp cycle at the earliest and latest arrival, and
       the flow constrains mc as an output delay.
     - Row prescaler_alternate of the prescaler bench, which requires 21
       input cycles over two ckp cycles. RTL tests ``swallow S=1 mc pattern
       gives N=21`` and its N = 20 and 22 companions. The flow bench constrains mc as an output
       that must reach the prescaler within 4 ns of a rising ckp edge and
       prints its slack.
   * - 15
     - Waking from standby after a ratio change, or during the first trim,
       skips search and trim with codes or gains that were never valid.
     - medium
     - A calibration-valid flag, set by a good trim and cleared by reset,
       ratio change, loss of lock and cal_fail. Standby freezes the
       sequencer, and a wake with the flag clear starts at band search.
     - Logic bench cases ``standby_startup``, ``standby_search``,
       ``standby_acquire``, ``standby_trim`` and ``standby_track``, the
       ratio written in each state (``ratio_startup`` to ``ratio_track`` and
       ``ratio_track_up``) and in standby (``ratio_standby``), and
       ``reset``. A wake with the flag clear must search and one with it set
       must not. RTL tests ``ratio written in standby clears the flag`` and
       ``wake after a ratio change searches and trims``. Logic bench ``reset_*`` cases assert
       reset in every state and in each order with standby, ratio change
       and the trim.
   * - 16
     - A duty bench driven by an ideal 50 % source never sees the DCO's own
       duty error, so a 45 % ring passes at every corner.
     - high
     - The duty bench drives the corrector from the transistor DCO at 1.00
       and 1.10 GHz, and the correction range is stated.
     - Rows duty and duty_mismatch of the duty bench, which drives the
       corrector from vettra_dco into the serializer's load near 1.00 and
       1.10 GHz, at every corner and in each of the 10 mismatch samples. Row
       duty_uncorrected prints the duty with the corrector off. The
       correction range (31 to 67 % input duty at every corner) comes from
       an open-loop sweep of the control voltage at 1.10 GHz that is not kept
       as a bench.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - In 2,000 modelled trims at each of G = 0.3, 0.53 and 1.1, one 63-cycle
       period gave G with 2.7 to 3.1 % rms and missed 4 % in one trim of four
       or five. A DCO whose frequency lags a code step by 3.6 ns reads G 34 %
       low.
     - high
     - The trim correlates over three periods (189 cycles), divides out the
       1/63 term, and reads G from the lags of one and two cycles, so the
       divider's delay does not bias it. The DCO's step-response lag is held
       to 0.4 ns and carried into the model. Relock's search starts from the
       predicted band with three steps.
     - Row dco_lag_ns of the dco bench. The model takes its DCO lag from its
       own step runs at each corner. Logic bench cases ``trim_g*`` (row 4).
       Row relock_time of the model bench, and RTL test ``short search after
       a ratio change takes three counts``. The rms of G over thousands of
       trims is measured by no test (row 11).
   * - 18
     - The kicks leave the phase anywhere within about 15 LSB when the trim
       ends. Track needed 57 to 75 cycles at the median and up to 131 for the
       worst start state, which put relock at 15.04 us.
     - medium
     - The sequence's start state and polarity are chosen so that the trim
       ends near the settled phase and integrator, and Track is budgeted
       from the model's worst case.
     - Rows lock_time and relock_time of the model bench, which also print
       the longest Track time over their runs (track_cycles) at each
       corner's own G. Logic bench cases ``lock_*`` print the Track time
       from G = 0.10 to 1.5 and require lock within 20 us. Every seed is not
       built yet (``sweeps``).
   * - 19
     - At ss the ideal w is 0.588, and 4 fractional bits leave the gain 4.4 %
       low. A table fitted to the model's noise passes that estimate's error
       to silicon, and a 0.2 LSB modulation lowers the gain that it measures
       by up to 8 %.
     - medium
     - w has 6 fractional bits and is measured in lock by small kicks after
       lock is reported. The bandwidth is measured after that, with a
       modulation small enough that halving it moves the figure by under
       3 %. The gain budget has a row for w's residual.
     - RTL tests ``w measured as 0.5 for a lag-1 gain twice the trimmed
       one``, ``w measurement stops by its own criterion`` and ``w measured
       in lock, lock held``. The model bench's bandwidth row
       prints the modulation check, and both are missed
       (``vettra:spec:bandwidth``). The budget uses the loop gain
       fitted in lock, which holds w's effect.
   * - 20
     - 17 pF of mirror gate on a 9 uA diode takes about 1.1 us to charge
       from a cold bias. At ff the first search count then reads band 16 at
       about 1.04 GHz instead of 1.16, the search ends two bands short, and
       lock takes about 26 us.
     - high
     - The mirror gates' filters are shorted at start-up (dco_boost high
       for the first 40 reference cycles), and the start-up slot is sized
       from the measured cold start.
     - Row dco_start_us of the dco bench, from a cold bias with boost driven
       as the logic drives it. The model bench measures its own cold start
       at each corner, and the model follows it (``tests/test_model_run.py``,
       ``test_dco_starts_cold``). RTL tests ``start-up boosts the DCO`` and
       ``boost ends after 40 cycles``.
   * - 21
     - A chip locks cold, enters standby with the flag set and warms. On
       wake-up Acquire can move only the fine code, which rails, loss of lock
       is not armed in Acquire, and cal_fail never rises. The chip stays
       unlocked and reports nothing.
     - high
     - Acquire ends after 150 cycles or 16 cycles at a fine rail by clearing
       the flag and rerunning the search, counted toward cal_fail. aux
       recentres in Acquire as in Track.
     - Logic bench cases ``wake_drifted``, where the ring slows 15 % in
       standby and Acquire must hand over to the search and relock within
       20 us, ``gap``, where a target between two bands must raise cal_fail
       after two reruns with no Acquire over 152 cycles (the restart's two
       included), and ``reruns``. RTL tests ``wake 15 % slow fails Acquire,
       searches in four or five counts and relocks within 1000 cycles`` and
       ``Acquire that never ends fails after two reruns``.

Review of the first transistor loop
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At ff the whole loop deck's operating point put vettra_bias in its
       zero-current state (nbias 0.077 V). Its start-up, a sub-microamp
       pull-up through an L = 20 pfet outside the model's bins, had raised
       nbias only to 0.52 V after 39 ns, the ring slowed from 0.98 to
       0.61 GHz and no divider edge came.
     - high
     - A start-up fed from the resistor end of the core pulls pbias down
       until nbias is near its final value, with every device inside the
       kit's binned ranges. The loop bench presets no bias voltage.
     - Row dco_start_us (row 20), which starts from a cold bias at every
       corner. Row lock_corners of the loop bench reads
       1 at tt, ss and ff (N = 22, lock flag 0.74 us after the step at each,
       ``signoff sim`` of the loop bench, schematic). The
       bias deck ``tests/cases/bias_cold_start.sp``, run outside CI, prints
       the settling from the zero state and is held to no limit.
   * - 23
     - The fine DAC switched its units under a mirror with about 17 pF of
       gate on a 9 uA diode. The ring's frequency depended on how it was
       started, drifted 0.17 % over 25 cycles after a code change and took
       about 1 us to wake, and two measurements of K at the same band gave
       1.064 and 0.552 MHz per LSB.
     - high
     - Fine and auxiliary DACs that steer every unit between the tail and a
       dump, and mirrors that stay biased in standby.
     - Rows dco_settle, dco_lag_ns and dco_wake_us of the dco bench. The dco
       bench also prints how far a code's frequency moves with the code it
       came from (memory_lsb), held by no row. Row model_agreement of the
       loop bench (row 9).
   * - 24
     - .noise of the DCO's bias chain at tt gave 569 pA/rtHz of tail current
       noise at 1 MHz, mostly the mirrors' flicker times the 12.5:1 tail
       mirror. That is about 9 ps rms after a 2.6 MHz high-pass, against
       6 ps budgeted for all of the DCO's device noise.
     - high
     - The tail and DAC mirror gates are filtered at about 80 kHz (200 kohm
       and 10 pF), and the filter resistors are shorted at start-up, in
       standby and for about 0.2 us after en rises.
     - The dco bench prints the tail current's noise at 1 MHz at every
       corner (row 5), held by no row. Row jitter of the model bench with the noise
       estimate, at every corner, and ``make budget``.

Review of the change to the loop in lock
----------------------------------------

The bandwidth missed its row at every corner with the TDC locking at its
arbiter, so the plan was changed to a dithered detector locking mid-line and
read again by a reviewer who had no part in it. Rows 25 and 26 are the faults
shown against the changed plan. Its findings on the DCO's reference, the
logic's size and a ratio change after drift come with the parts that fix them.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 27 38

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - With a sigma-delta on ckp fed across a synchronised toggle, at tt and
       N = 20 a ckp edge falls within about 1 ns of the falling ckr edge
       where the word changes. The fraction then lags the integer by 1 to
       1.5 cycles, each carry kicks the phase by 0.26 to 0.39 tau, and a
       linear model of the loop gives 3.65 to 4.19 MHz and 57 to 50 degrees.
     - high
     - No sigma-delta crosses a clock domain. The halving check failed with
       the integer code, so a first-order sigma-delta of the sum's fraction
       bits runs in the filter on the falling ckr edge and adds its carry
       into the fine code on the same edge. A separate one-LSB unit was tried
       on the model and left a jump at every whole code, because its weight
       differs from the DAC's steps. The DAC is built from unit fingers, so
       its local gain at the major carries matches its mean.
     - Rows bandwidth and bandwidth_modulation (the change when the
       modulation is halved, at most 3 %) and jitter of the model bench at
       every corner. Rows dco_carry_gain_low and dco_carry_gain_high of the
       dco bench at every corner, which catch
       ``tests/faults/dco_fine_msb_quarter.patch``. RTL tests
       ``sigma-delta: at 64 + 1/8 the code is 65 on 32 of 256 cycles and 64
       on the rest`` and the two after it. ``make budget`` for the
       fine-code quantization's share.
   * - 26
     - At ff the bins beside the arbiter are 0.54 and 0.11 tau, so a dither
       of one stage at the arbiter gives a slope of 2.0 to 2.7 at lock
       against 1.34 over the trim's excursions. KP G in lock becomes 0.32 to
       0.44, and a discrete-time study of the loop gave over 7 MHz.
     - high
     - A fixed delay of about eight line stages in the TDC's reference path
       puts the lock point mid-line, and the decode takes eight LSB back.
       A dither of 0, 1/4, 1/2 or 3/4 of a stage from stages of the line's
       own kind follows tau, and the decode takes it back too. The trim's
       G is then the gain in lock, and w is removed.
     - Rows tdc_dither_step_low, tdc_dither_step_high and tdc_dither_slope
       of the dither bench at every corner, and the same rows in 10
       mismatch samples. Rows bandwidth and bandwidth_modulation of the
       model bench. Logic bench case ``dither`` (the mean error in lock must
       not follow the dither state), which catches
       ``tests/faults/logic_dither_added.patch``. RTL tests ``decode m=8
       lead=0 pend=0 dither=3`` and the other decode checks, and ``a
       quarter-LSB error steps the code on cycle 3968``.
   * - 27
     - At ff the estimated spectrum gives about 16.7 ps, as the bias's
       flicker passes the 80 kHz gate filters.
     - high
     - Gate filters at 8 kHz. Model and budget follow the spectrum.
     - Rows jitter and dco_noise_generator of the model bench.
