# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from each block's own bench (run with `signoff sim` on the schematic) or, under Closing the loop, from the loop bench and the behavioural runs named there, at tt unless a corner is named.

## Bias

- The start-up device XMS1 (pfet W=0.42 L=20) stopped ngspice at ss with "Pclm not positive" when model checking was on. Cause: L=20 lies outside the binned range that the kit's pfet model was fitted for. signoff's start-up file turns model checking off, so the benches ran. Fix: the start-up below, whose devices are all at L = 4 or less. A bias deck and a bias-and-DCO deck at ss, run once outside CI with model checking on, then ran to the end and the bias started. The kit printed only parameter warnings ("Eta0 is negative" and one "A2 set to 1").
- In the whole loop deck at ff the operating point put the reference in its zero-current state (nbias 0.077 V), and the start-up, a sub-microamp pull-up through an L = 20 pfet, had raised nbias only to 0.52 V after 39 ns. The DCO's mirrors relaxed toward it and the ring slowed from 0.98 to 0.61 GHz, so no divider edge came. Fix: a start-up node fed from the resistor end of the core, which sits 0.2 V or more below the sensing pfet's threshold once the core runs, pulls pbias down until nbias is near its final value. From the zero state nbias is within 0.5 mV of its final value in 75 to 89 ns at tt, ss, ff and both temperature ends (tests/cases/bias_cold_start.sp), and the start-up branch carries at most 4.6 nA once the core runs.
- The first new start-up released its kick at pbias - nbias of about one threshold, and the pfet_01v8's threshold of about 1.0 V left the core near 0.1 to 0.2 uA for microseconds. Fix: the detector is fed from the resistor end and holds until nbias is near its final value.
- The 2 pF decoupling capacitors on nbias and pbias slowed the settling to 0.44 to 0.59 us. Fix: removed, which gives at most 89 ns.

## DCO

- The ring reached 1.1 GHz only at 1.7 mA. Cause: the pfet pull-ups at L=0.30 were too slow. Fix: pull-ups at L=0.15, with only the nfet_01v8_lvt devices at twice minimum length.
- With only the tail starved, the common mode at ff was 1.15 V and the low level 0.46 V. Fix: a PMOS head drop of about 0.1 V and a small tail shunt, which hold the common mode within 0.87 to 1.08 V.
- The bands at ss overlapped by -4 %. Cause: the fine DAC went into triode on the low tail. Fix: a low-density DAC (LSB about 2.4 uA, W=8.4 L=2) with wide switches.
- Floating bank midpoints drifted the period by 3 % over about ten cycles. Fix: idle midpoints are held at a local node near 0.8 V. Holding them at the tail node disturbed the tail current instead.
- The frequency at a fixed code depended on how the ring was started and drifted by about 0.17 % over 25 cycles after a code change, the bias mirrors parked in standby and took about 1 us to wake, and two measurements of one fine gain differed by a factor of two. Cause: the fine DAC switched its units on and off under a mirror with about 17 pF of gate on a 9 uA diode. Fix: the DCO was redesigned with fine and auxiliary DACs that steer every cascoded unit between the tail and a dump, mirrors that stay biased in standby, and gate filters shorted at start-up. The dco bench now measures at most 0.04 LSB of settling error one reference cycle after a full-scale step.
- The mirror chain's flicker, multiplied by the 12.5:1 tail mirror, gave about 569 pA/rtHz of tail current noise at 1 MHz at tt, about 9 ps rms after a 2.6 MHz high-pass. Fix: 200 kohm and 10 pF on each mirror gate (80 kHz), shorted while boost is high, in standby and for about 0.2 us after en rises, later 400 kohm and 5 pF with the same corner. The dco bench reads 66 to 113 pA/rtHz.
- Mirror outputs near 0.2 to 0.3 V have 20 to 100 times their saturated drain-to-gate coupling (31 fF against 1.7 fF for W=100 L=1), which gave the DCO memory again. Fix: the tail is kept at 0.45 V or more, the main source is at L=0.5, and the DAC units are cascoded.
- DAC units steered to a dump at vdd swung their drains by 0.7 V and kicked the DAC gate by about one LSB. Fix: cascodes, and a dump held near the tail by an lvt follower whose gate comes from its own diode on the tail (a follower gate on the cascode bias left 0.27 LSB after 20 ns at ff).
- Low-swing switch drivers drew charge from the cascode bias, which recovered with a 100 ns time constant. Fix: fixed cascodes with full-swing switches above them.
- Switched holds on the idle bank midpoints rectified the ring's swing, so a band change pulled vmid by 180 mV and took 15 ns to settle. Fix: linear 20 kohm holds in both states and vmid at 100 uA, so a band change settles in about 4 ns.
- The wake-up short, released 0.15 us after en, captured the nbias step of the prescaler's enable. Fix: a window of about 0.2 us timed by a copy of the bias current charging 1 pF. A residue of 0.05 to 0.11 % remained and decayed over about 2 us.
- That residue came from the prescaler: its enable switch sat in the source of its nbias mirror, so every enable kicked nbias by about 20 mV. Fix: the prescaler steers its reference current between its local diode and vdd instead of switching it off (20 uA more in standby), and the DCO's window was cut to 0.12 us.
- Releasing the filter shorts injected charge onto the tail gate and the DAC gate. Fix: half-size dummy switches clocked one gate after the shorts open. About plus or minus 0.03 % is left across corners and decays over the filter's 2 us. A gentler release (a current-starved fall of 6 ns with smaller dummies) was worse, -0.23 % at ss, because overlap feedthrough dominates.
- The dco bench took 4.5 to 5.1 CPU-minutes a corner against its 4, mostly a slow cold start (the mirror gates fell at only 20 uA and then charged 10 pF) and a wake-up record that waited out the 0.2 us window. Fix: 5 pF filters with 400 kohm, a second 20 uA reference leg for the cold start, the 0.12 us window, and map points timed from one period. The cold start at ss fell from 0.303 to 0.150 us and the bench to 3.2 to 3.6 CPU-minutes.
- Making three mirror devices single devices of twice the width moved the ring by +4.4 %, because they fall in other model bins than their copies. Fix: repeated instances at the copies' width.
- A sweep started from the operating point read 0.39 % high, because the ring's start kicks the tail gate by 0.7 mV. Fix (bench): boost high for the first 30 ns.
- Trap integration stopped with "timestep too small" on 50 ps code edges at a 20 ps step, and KLU aborted a sweep. Fix: 100 ps code edges and the default solver.
- With the fine code's sigma-delta the loop's gain in lock is the DAC's local step, and the local gain across the major carries (31, 63 and 95 to the next code, over three codes) read 1.12 to 1.17 of the mean from 24 to 103 at tt (dco bench), against the gain budget's 6 %. In the ring at band 11 the step from 63 to 64 was 1.70, 2.08 and 1.34 LSB at tt, ss and ff. Cause: the small bits were 7 to 13 % weak, because the kit bins its threshold by width (at tt a W=1.68 unit gave 0.883 of the current per width of the W=168 diode at the same bias), and at ss and ff it shifts the threshold again by each instance's total width. Fix: every unit is built from L=1 fingers 7 um wide at 4 LSB each and one current density, with fine0 and fine1 as series stacks of them, fine3 to fine6 and the aux bits as copies of one 8-LSB cell, the diode as 25 such fingers, and every cascode from 0.42 um fingers at 2 LSB each. Every bit is now within 2 % of its weight at tt, ss and ff (DC), the ring's steps at band 11 read 0.91 to 1.12 of the mean, and the fine range moved by 1.5 to 2.6 %. The tries on the way, each run in DC and on the ring at tt, ss and ff:
  - The present units as nf fingers of 1.68 um were exact at tt, but the total-width shift put fine0 at +6.5 % at ff and -4.5 % at ss.
  - One nf device a bit from 7 um fingers, with stacks for fine0 and fine1 only, left the step from 63 to 64 at 0.65 LSB at ff and 1.19 at ss, for the same reason.
  - Four times the width per LSB brought ff only to 0.80 LSB and raised the DAC gate's capacitance from 3.7 to 14 pF, which would move the filter and the start-up.
  - Longer single devices for the small bits (L=2.02 and 4.1) fall in other length bins and gave 1.58 and 2.03 times their current.
  - fine4 to fine6 from 16-LSB cells gave 0.83 LSB at ff, and the cascode resistor at its old 2.4 kohm left fine0 2.1 % strong at ff (2.9 kohm now).
- Once the model followed the DCO's estimated spectrum (under Model), its jitter read 16.16 ps at ff against the limit of 15 and 13.30 ps at tt (model bench, `signoff sim` on the 400 kohm filters, the bench's seeds), and 16.2 to 19.7 ps at ff over six seed sets. Cause: the flicker of the bias reference and of the DCO's first mirror reached the ring's current below the 80 kHz corner of the mirror-gate filters, so from 10 kHz to about 300 kHz the DCO's frequency noise rose far more steeply than 1 / f, and a type-II loop suppresses it only as f^4 below its bandwidth. Integrated through the loop's high-pass at ff, the estimate's spectrum gave 14.5 ps from the bias and the first mirror and 8.7 ps from the tail mirror. Fix: 4 Mohm in place of 400 kohm in both gate filters, which puts their corner at 8 kHz with the same 5 pF, still shorted at start-up, in standby and for 0.12 us after en. The same integration then gave 2.2 and 7.2 ps, and the model bench 7.40, 7.15 and 8.14 ps at tt, ss and ff. The dco bench then read at most 0.046 LSB of settling, 0.35 ns of lag, 0.043 us of wake-up and 0.152 us of cold start over tt, ss and ff.
- With the 8 kHz filters the dco bench read the carry gain at ss as 1.061 against 1.06. Cause (bench): its carries run started measuring 0.1 us after en, while the filter shorts release 0.09 to 0.14 us after en, so its first windows straddled the release and read its kick as gain. The reading moved from 1.055 to 1.061 to 1.064 as the resistor grew from 400 kohm to 4 and 8 Mohm, and to 0.90 with 7 kohm. Fix: the run holds its first code for 195 ns, as the sweep does. It then reads 1.012 to 1.050 at ss with the 400 kohm filters and 1.012 to 1.051 with 4 Mohm.
- At the crossings of the specification's ranges the band map misses 1.00 GHz with low R and C (lowest band 1.032 GHz at tt, 1.097 GHz at ff, 125 C, 1.71 V) and 1.16 GHz at ss, -40 C (0.881 GHz) and with high R and C (1.130 GHz). Cause: the constant-gm bias current goes as 1/(mu R^2) and runs from 13.3 to 28.0 uA across them, and the ring follows it. Not mended yet: a range setting of the DCO's reference and a switched-capacitor reference were studied (`doc/corners.md`).
- The dco bench stops at ss, -40 C and at tt with high R and C. Cause: its dwell times and records are sized for the rings of tt, ss and ff. Not changed, because those crossings run outside CI.

## Prescaler

- At ss near 1.4 GHz a late mc missed its cycle. Cause: mc was sampled in the middle of the output cycle, which left about five input periods less the output delay. Fix: mc is sampled by the input edge that raises ckp, which leaves about ten periods.
- The output delay was 1.1 ns. Cause: minimum-size CMOS stages each drove 10 fF of wire. Fix: a 2:1 converter mirror, larger gates and one output inverter, giving 0.77 ns.
- Reset drew 1.7 mA. Cause: each latch's true output was pulled to vss against its load. Fix: the reset device steers the latch's own tail current, and with en = 0 the block draws 1.5 uA.

### Prescaler layout

- Abutted pfets of different heights left notches in the n-well 1.05 um wide, under the 1.27 um rule (nwell.2a). Fix: the script fills the well over each group of pfets.
- Tap rings of different heights that shared a side had their contact rows out of line (licon.2, 466 errors). Fix: the rings are drawn without contacts on their right side.
- Devices landed 0.21 um low, because Magic's bounding box of a generated device is larger than its GDS. Fix: each device is placed by its cell's origin.
- The first floorplan put every device in one row, 193 by 33 um, and every net ran along the row to its farthest pin, so each latch output carried 20 to 37 fF of wire. The extracted block's top was 2.08 GHz at tt, and the lowest mismatch sample read 1.41 GHz. Fix: two facing rows of latches around a shared gate channel with the clock pair in its middle, and the divide-by-two and select logic in facing rows beside them, 76 by 52 um. The latch outputs now carry 7 to 12 fF.
- In the one-row floorplan the converter's and divider's nfets and pfets stood far apart and the select logic at the far end, so c2 carried 60 fF and fa, fb and fc 34 fF, and the output delay was 1.69 ns at tt and 2.05 ns at ss. Fix: each function's nfets and pfets in adjacent groups, and the select logic beside the divider (1.36 and 1.64 ns).
- In the compact floorplan a single row of divider logic left c2, fc and fq at about 22 fF, and the modulus switch failed at 3.15 GHz at tt. Fix: the logic in facing nfet and pfet rows, ordered along the divider's loop, with 7 to 14 fF on those nets.
- The divide-by-two's nets were split in LVS, because their gate and drain tracks had no link. Fix: the links, and the script refuses a net whose tracks are not all linked.
- Gate straps from the two facing rows met in the shared channel. Fix: the lower row is offset by half a device, and the script checks every pair of straps before it writes the GDS.
- The prescaler bench read the new layout's top as 2.24 GHz at tt. Cause: it counted input edges between ckp edges, and the first ckp edge after reset comes about 15 ps later than the steady ones, so at 2.29 GHz it fell 3 ps on the far side of an input edge and a right period of 10 read 9. Fix: each period is its length in input cycles, rounded, in the prescaler bench and in the model's prescaler probe alike. The top then reads 3.82 GHz.

## TDC and reference buffer

- Tap capture points moved by 10 to 35 ps and codes were not monotonic. Cause: ngspice's default charge tolerance. Fix: `.options chgtol=1e-15` in the TDC bench.
- Taps paired into bins two tau wide. Cause: dfxtp_1 needs about 40 ps more setup for a falling D than for a rising one. Fix: odd taps are sampled on a clock delayed by an inverter pair.
- The PFD outputs had 250 ps edges. Cause: the flip-flops drove about 12 fF directly. Fix: one small inverter on each output.
- The bins that touch zero were 1.76 tau and 1.00 tau wide, against 1.2 at most. Cause: the start gate (a NAND of upb and dnb) sped up by 25 ps when both edges came together, and the dfxtp_1's setup depends on its previous output, which shifts the two thresholds apart in a monotonic sweep. Fix: the line is started from the two outputs of the lead arbiter, of which only one falls, so the start gate never sees two switching inputs, and the arbiter is fed from up and dn directly. The bins are now 0.73 and 0.36 tau at tt (1.09 and 0.54 at ss, 0.54 and 0.36 at ff). The flip-flop's memory still leaves them unequal.
- A line driver of 1.25/2.75 um met the rule at tt but failed it at ss. Cause: the thresholds move strongly with the size of the first driver. Fix: 1.5/3.3 um, the only size tried that met it at all three corners.
- The first sweep over plus and minus 3 tau placed its cycles at the wrong offsets. Cause: ngspice's compose read "0 -22" as 0 - 22 and shortened the vector of times. Fix: negative numbers are written in brackets.
- The zero bin at ss read 1.254 tau instead of 1.075. Cause: `$&vector` printed six significant digits, which rounded times near 200 ns to 1 ps. Fix: the piecewise-linear source takes the vector itself (`alter @vckp[pwl] = vector`).

## Duty-cycle corrector and output buffer

- The starved stages barely moved with the control voltage. Cause: with the control voltage on their gates the pfets sat near threshold at mid-supply. Fix: the control voltage steers a current pair that sets the header and footer currents, with a 20 uA floor.
- The steering pair flattened at high control voltage. Cause: no headroom under a narrow pfet diode, and resistor degeneration. Fix: wider diodes, one shared tail and a mid-supply reference.
- The error amplifier had 10 mV of offset and starved at ss. Fix: a low-threshold degenerated pair and wide pfet loads, which leave about 3.6 mV.
- Enabling the servo kicked nbias and the half-supply node by about 57 mV. Fix: with en = 0 the amplifier follows mid-supply from its own divider.
- The servo was slew-limited and overshot. Fix: a detector lag of 2.2 ns, more amplifier current and a 0.55 pF integrating capacitor.
- The receiver skewed the duty by 3 to 7 % with corner. Fix: self-biased inverters with a cross-coupled pair, which leave about 2 %.
- At ff the transient's starting solution put nodes at tens of volts. Cause: the xhigh_po resistor model's voltage coefficient turns its resistance negative far outside the supply. Fix: every DCC resistor is the linear res_high_po.
- A planted fault with the error amplifier's inputs exchanged drove the control voltage to a rail at every corner, and at ss the corrector then swallowed the clock's low phase and ck_tx stayed high, so the duty bench stopped instead of failing its row. The planted fault is now a slip in the amplifier's mirror (duty 56 to 58 % at every corner). Nothing was run to show that the corrector recovers from that rail.

## Logic and co-simulation

- Verilator starts every flip-flop at 0 and fires no reset edge at time 0, so the logic drove band 0, fine 0 and dco_en 0 until the first reference edge. Fix: the build adds `--x-initial-edge`.
- `-G` overrides of sized logic parameters failed the build on a width warning. Fix: the wrapper takes integer parameters and checks their ranges.
- Icarus handles `$isunknown` wrongly on vectors over 32 bits, so the reset test passed outputs with X. Fix: an XOR-reduction check, shown to catch a planted unreset output on a copy.
- A 34-bit output port of the co-simulated logic came out scrambled in ngspice (band4 to band2 wrong). Cause: ngspice's Verilator interface tests output bits with a shift of an int, so bits 31 and above read wrongly. Fix: two output ports of 16 and 18 bits, and the build fails if vlnggen lists them in the other order.
- The trim read G 2 to 5 % low in the difference-equation study. Cause: with the Track gains (KI = KP / 32) the loop's response to a kick outlasts one 63-cycle period. Fix: the loop keeps the Acquire gains (KI = KP / 8) during the trim, which leaves under 0.1 % bias in the study.
- The first measurement of w in lock, with kicks of one fine code held for whole cycles, put e at plus or minus 3 in 23 % of samples at G = 0.43, outside the two central bins it measures. Fix: the kicks follow the steps of the m-sequence, d (s[n] - s[n-1]) / 2, which cut those samples to about 4 % and the bias of the measured gain from -5.2 % to +0.2 %.
- The stopping rule of the w measurement was never met. Cause: a pilot of 2 blocks and a cap of 127 blocks of 189 cycles. Fix: a pilot of 4 blocks and a cap of 1023.
- Acquire would have restarted the divider with the search's ratio. Cause: ckp stands still in div_rst, so the ratio synchroniser in the ckp domain stalls with the /10 setting of the search. Fix: mc is held at 0 only while a band settles and is counted, so the ratio has reached the ckp domain before Acquire stops ckp.
- The trim reads G low when the band table's G is far too small: 6 % low at 1.6 times the table's value, 7.5 to 27 % low at 2.25 times, from TDC saturation or a clipped fine code. The band table is therefore regenerated from measured figures with `scripts/band_table.py` whenever the DCO or TDC changes.
- The trim read G low by about 2 t_d / T_ref on the model bench (4 % at tt, 17 % at ss, 7 % at ff), where t_d is the prescaler's output delay, the retime flip-flop and the DCO's lag. Cause: the divided edge that the TDC measures left the DCO t_d earlier, so the next sample sees a kick for only T_ref / 2 - t_d. Fix: the trim also correlates each kick with e two cycles later and forms G = h1 / d + (KP' + KI') (h0 / d)^2 from the two lags and the loop's gains during the trim. The model bench then read G within 1.6 % of its true value at every corner.
- The two-lag G then read 6 to 12 % high in the study and 8.6 % high at ff in the model. Cause: the TDC's bins next to zero are 0.3 to 0.9 tau wide, so its gain there is above 1 / tau. Fix: the phase is held 8 LSB off zero while the kicks run.
- With that hold and kicks of 2 LSB, G read 2 to 5 % low with up to 6 % rms. Cause: the phase reached the TDC's 16 LSB full scale. Fix: kicks sized for G d / 2 = 1.25 LSB.
- Lock failed at ff (N = 22, map scaled by 1.018): Acquire railed the fine code at 127 while removing the phase error of the divider restart, and the search reran twice into cal_fail. Cause: a band table from the first-cut DCO that gave Acquire KP G of about 0.21, no aux recentring, and a first divided edge 3 to 4 ns late, because the prescaler's first output comes three input cycles after div_rst falls. Fix: the band table regenerated from the new DCO, aux recentring in Acquire and Track, and a first divider cycle of two divide-by-10 prescaler cycles. Acquire then took 23 to 46 cycles and every model lock run passed.
- The logic bench's own DCO jitter stopped its model ring. Cause: new jitter was drawn at every reschedule, so a code change just before an edge put the next edge in the past. Fix: jitter is drawn once a half cycle and no edge is scheduled before the present time.
- On the logic bench a plant with G = 1.5 never locked: Acquire took KP from the band table, designed for the measured DCO's G of 0.18 to 0.35, so KP G was 2.16 and the loop rang. Fix: Acquire halves its gain, and the trim its first kick, at the sixth reversal of sign between errors of 9 or more.
- At G = 0.93, 2.7 times the band table's G, the trim read G 11 to 23 % low, because kicks sized from the table's G plus the 8 LSB hold reached the TDC's 16 LSB full scale. Fix: a lag-1 correlation over the first period sizes the kick and KP, and the run restarts with them when the table's G is off by more than a factor of two.
- g_high (G = 2.0) raised cal_fail for two reruns without lock (cause 2) instead of the trim's range (cause 3). With the back-off, Acquire ends in one run of 46 cycles, the trim reads G 1.78, and its range check raises cause 3.
- A ring that slowed by 15 % in standby took 22.4 us to lock after the wake: the short search around the old band failed and fell back to a full search. Fix: the first count of a short search moves a window that it shows to be wrong, once, and Acquire restarts the divider when the phase error outgrows what the codes can pull back (the divided edge more than half a cycle late twice, or a full-scale error railing the fine code for four cycles). Lock now comes 15.68 us after the wake.
- A ring that slowed by 6 % in standby, within fine and aux together, reran the search: aux moved only one unit before the fine code railed. With the divider restart in Acquire, aux now follows from 9 to 15 and lock comes 2.46 us after the wake.
- With the loop pinned at a fine rail in Track, loss of lock came only from the full-scale condition, 207 cycles into the drift, with lock reported about half a fine LSB off frequency. Cause: the rail detectors looked at the fine code with the w measurement's one-code kicks in it, which took it off the rail one cycle in a few. Fix: the filter keeps its own code without the kick, and the rails are judged on it. Loss now comes after exactly 64 cycles at the rail.
- A reset during standby left the logic bench's ring stopped. Cause: the model's ring starts on a rise of en only while its reset is released, and a reset that clears standby raises en while reset is low. Fix: the logic bench gives the ring model the power-up reset alone, because the ring has no reset pin.

### Flow of the logic

- Setup fails by 27.8 ns at ss_100C_1v60 on the global-routed layout (`make flow`). Cause: the PI filter is combinational from the TDC's outputs to the fine code within half a reference period, through the thermometer decode, the w and KP products, the integrator and three clamps, 38.5 ns against 9.7 ns. Not mended: precomputing the gain products once per gain change and a faster decode are the candidates.
- The first bound on the search count's crossing from ckp to ckr, one ckr period, was shorter than the count's own logic (22 ns). The count holds for at least one and a half ckr periods before ckr reads it, so the bound is 30 ns.
- Timing repair on the filter's path ran about 22 CPU-minutes a stage with no gain. Fix: each repair is capped at 300 moves (`flow/repair.tcl`), an effort limit to be lifted once the path closes.
- The flow takes over 93 CPU-minutes, mostly detailed routing and pin access of 15,070 instances, about 70 % of them the trim's correlators and dividers. Not mended, so the flow runs outside CI.

## Model

- Icarus evaluates `$isunknown` wrongly on a concatenation, has no unpacked array parameters, needs a plain variable as the target of `$value$plusargs`, and shares variables between the threads of fork and join_none in automatic tasks. Fix: an XOR-reduction check, the corner's fit as a package of case functions, a helper function for plusargs, and delayed outputs as non-blocking assignments tagged with an epoch.
- A DCO update that solved its lag with exponentials every half cycle took 5.9 s for 1,500 reference cycles. Fix: plain arithmetic while only the slow terms are active, 1.4 s.
- The model's TDC paired its edges by arrival order and gave the wrong sign, because lead flips at a pin offset of about -127 ps at tt. Fix: the earlier path is delayed by the measured skew.
- Times printed with 6 digits lost 10 ps at 20 us. Fix: 12 digits.
- Fine bit weights from 2-cycle windows gave bit 0 a negative weight, and fine 0 read 0.17 MHz high just after a large step. Fix: a run with longer windows, stepping down to fine 0 in small steps.
- A two-exponential fit of the DCO's cold start went negative near the first edge, because the ring is still for about 120 ns and then rises in an S-curve. Fix: the model replays the measured windows after the dead time.
- Icarus crashed when an array element with an automatic index was passed to a task as inout. Fix: it is copied through a plain variable.
- The first noise code drew every half cycle in automatic tasks and doubled the model's time. Fix: static tasks, noise applied every 8 half cycles, and coefficients worked out once.
- The model's DCO noise, the budget and the phase-noise plot took h0 + h1 / f, fitted to the estimate's spectrum in relative error, which follows the lower points. At ff the spectrum lay 21 times above that fit at 10 kHz and 5.8 times at 215 kHz, so the model read 10.86 ps where the spectrum gives about 16.7. Fix: the model draws white noise plus first- and second-order sources at ten corners from 1 kHz to 30 MHz, whose levels a nonnegative least-squares fit sets to follow the spectrum within 0.5 dB from 10 kHz to 25 MHz (row dco_noise_generator, 0.12 to 0.18 dB), and the budget integrates each source's spectrum itself. First-order sources alone left up to 1.6 dB where filtered flicker falls faster than 1 / f^2.
- The bandwidth's change at half the tones read 3.53 % at tt after the DCO's noise was lowered. Cause (bench): the full and the half tones ran in windows that follow each other, and the bandwidth at full tones alone spans 2.31 to 2.71 MHz over 16 seed sets, as the DCO's low-frequency noise moves the loop's gain. Over those sets the change ranged from -10.6 to +7.6 %. Fix: a second pair of noise runs carries the half tones over the same cycles as the full ones. Over the same 16 sets at tt it then reads -0.7 to -5.5 %, mean -2.8 %, with 9 sets beyond 3 %, against a mean of -0.9 % on the former, noisier DCO. At ss 8 sets read a mean of -2.7 %, 3 of them beyond 3 %, and at ff -1.7 %, 4 of them beyond 3 %. The bench's own seeds read inside the row at every corner. The shift comes from the dithered detector near the lock point, where the TDC's bins of 0.90 and 1.01 tau at tt leave one gap between dither thresholds of 0.15 tau, which the lower noise in lock now smooths less. Doubling the DCO's noise in the model moved the mean of 8 sets at tt to -1.9 %. Not mended, and listed as an open find.
- The logic measures w for 36,000 to 96,000 reference cycles after lock, which the noise runs must wait for. Fix: the runs wait for it within a cycle limit, and a run that has not locked by cycle 1,100 stops, so a design that never locks costs no more than one that does.
- Pairing noise runs with and without tones did not cancel the noise, because the trajectories part. Fix: the pair differs only in the sign of the tones, and the transfer is fitted to half their difference.
- The pair code failed when the two records differed by one final edge. Fix: both are cut to their common length.
- An edge-noise estimate that failed at ss stopped the whole model bench and left every ss row unmeasured. Fix: a failed estimate leaves out only the noise runs, whose rows then fail as not measured.

## Closing the loop

The loop was first closed with behavioural DCO, prescaler, TDC and reference buffer around the co-simulated logic (`benches/behavioural/run_loop.sh`). It locked 38 cycles after an 8 LSB step. The transistor blocks were then swapped in one at a time (`benches/behavioural/run_swaps.py`, tt), and last the whole transistor deck was run (loop bench).

- Behavioural loop: the first e read 11 instead of 17. Cause: in the TDC stand-in the internal ckd ran 60 ps ahead of its port. Fix: ckd is sensed at its own port.
- Prescaler swap: the transistor ckp never reached the TDC stand-in's 99.9 % threshold cleanly. Fix: the stand-in senses ckp at vdd/2. Locked in 38 cycles, abs(e) at most 1 over the last 20.
- TDC swap (on the first TDC, with its 1.76 tau zero bin): locked in 37 cycles, abs(e) at most 1 over the last 20, first e 19. Not rerun on the present TDC.
- DCO swap: the DCO ran at 1.035 GHz whatever the fine code. Cause: the logic's outputs read 0 until its first evaluation at 0.5 ns, so the operating point had dco_en = 0 and parked the DCO's bias mirrors, which take about 1 us to recover. Fix: dco_en is held high from time zero by a power-on input (`por` on vettra_top).
- DCO swap, then the first whole transistor run: the loop never locked. Cause: the ring's state for `.ic` came from a short DCO-only run, in which the start-up kick had moved the fine DAC's bias mirror (about 17 pF of gate on a 9 uA diode) by about 6 mV. It then drifted back over about 300 ns, and the ring's frequency with it, faster than the integrator (KI = KP / 32) could follow. Fix: the bias mirrors' voltages are taken at the operating point and the ring nodes at a zero crossing.
- First whole transistor run: the ring ran 5.6 % slow in the loop deck at the code found alone. Cause: the same parked mirrors. Fix: as above. The loop bench now also measures the ring in the whole deck and corrects the fine code by up to three passes, because the ring still runs about 0.3 % slower there than alone.
- First whole transistor run: the loop bench failed on repeated time points in ngspice's output, which XSPICE writes at digital events. Fix: the reader keeps the last sample of each time point and fails only when time runs backwards.
- The whole deck took about 2.4 CPU-seconds a nanosecond. Cause: XSPICE cuts trtol to 1 when it sees A devices, and the 16 serializer flip-flops were a third of the devices. Fix: `set xtrtol=7`, KLU with device bypass, a 25 ps step (both dropped later, see below) (the first divider edge lands within 0.5 ps of a 20 ps run after 70 ns), and the serializer's clock pins as their measured switched capacitance in the loop deck only.
- The transistor loop disagreed with the model by 50 % of the step at tt. Cause: device bypass in the loop deck moved the ring by about 600 ppm and let it drift by about 1,400 ppm over a microsecond at a constant code, which the model can't follow. Fix: KLU without bypass at a 20 ps step, the same as the block runs, which costs about 40 % more a microsecond. The disagreement is now 12.5 % (one code) at tt, ss and ff.
- The loop then started 1 to 4 fine LSB of frequency off and its lock flag came after about 75 cycles. Cause: the preset code came from band maps started with boost, which read 450 ppm (tt) to 1,600 ppm (ss) off a ring that has woken from standby. Fix: two short runs that wake from standby pick the preset. The lock flag now rises at 0.74 us.
- The model bench stopped at ff: the TDC's lag zero bin there is 0.11 tau, narrower than the sweep's 0.45 tau step, so the lag side started at stage 1. Fix: the sign flip stands in for the last zero reading.
- The model bench took 6.4 CPU-minutes at tt against its 5. Fix: the cold start runs at the head of the band-map deck, and the DCO decks run with KLU. It now takes 4.3 to 5.0.
- A DCO fault that stopped the N = 22 run holding the spur window made the model bench exit instead of printing its missed lock times. Fix: the lock figures print and the trim and spur figures are left out, so their rows fail as not measured.
- At ff the ring runs at 0.61 GHz in the whole loop deck, where the same code gives 1.10 GHz alone, and no divider edge comes, so the loop bench fails there. Not diagnosed yet. The tt and ss loops lock.
- The `.ci/run` of 4ffef95 passed but used 199.7 CPU-minutes against the budget of 180. Cause: signoff ran the benches on all 8 cores, and with the model's two workers the load reached about 11, so each process ran slower on shared cores. The loop bench took 25.8 to 30.4 CPU-minutes a corner against 15.7 to 16.5 in a quiet run, and the DCO fault's three model runs took about 29 CPU-minutes. Not mended yet.
- The first CI script failed a `SIGNOFF OPEN` run. Cause: it compared the whole verdict line with the bare verdict. Fix: it matches the verdict word and what follows.
- With two configurations, the CI script found no verdict for the prescaler, because a passing verdict puts a colon after the name (`SIGNOFF PASS prescaler: 5 passed`). Fix: the name may be followed by a colon or a space.

## Noise estimate

- The first kicks of the ISF run all landed near 0.7 of a cycle, because they were placed from a guessed period (1.07 ns against 1.005 ns). Fix: the period is measured first, kicks go at (k + 0.5) / 20 of it, and the run fails on fewer than 20 kicks or a gap over 0.1 cycle.
- From a cold start the ring's period drifts 3 % over its first 10 cycles, more than a polynomial can follow. Fix: the kick run starts from the end state of a short run with boost held high.
- The extracted prescaler moves the ring's edges in a 10-cycle pattern as large as a kick's phase shift. Fix: the edge fit takes out the pattern slot by slot.
- At ss ckv_p crosses only 0.014 cycle after the output edge, and the search for each node's delay failed. Fix: the search also looks in the cycle before and wraps the phase.
- The check that the devices' noise adds up to the node's noise passed anything, because numpy's default absolute tolerance (1e-8) dwarfs noise near 1e-20 A^2/Hz. A test caught it. Fix: no absolute tolerance.
- With the extracted prescaler as its load, the DCO bench stopped at ss on too few cycles in a slow band's window. Cause: the dwell times come from guesses of the slowest map, which the added load made too fast. Fix: the guesses are 1.05 and 0.65 GHz (were 1.15 and 0.71).
- The edge-noise runs first took 8 minutes, because a stiff loop that holds each stage at its threshold pushed every operating point into gmin stepping. Fix: a loop gain of 10, held at zero while a stage is not run, and 1 ohm ties.
- Some stages read about 4 times low at ss. Cause: a 1 F capacitor meant to short each stage's input never charged when ngspice fell back on its transient operating point, so the stage sat at a rail. Fix: the input is held at the value that the loop found.
- The reference buffer's Schmitt stage latched or did not converge when held at its threshold. Fix: its two stack nodes are held too, which cuts its feedback, so its figure is labelled an estimate.
- Slews read 20 to 50 % low from 20 to 50 ps time steps. Fix: the slope is taken over 30 to 70 % of the swing with a 10 ps maximum step.
- The retime flip-flop started with Q high, so ckd never rose. Fix: a clearing ckp edge at 0.5 ns while div_d is low.
- Stages held at their thresholds together read 20 to 55 % off, because a neighbour at its threshold leaves transmission gates half on. Fix: one stage at a time.
- The budget refused its own band, because a logarithmic grid missed 25 MHz by a rounding. Fix: the grid's end points are set exactly.

## Bandwidth in lock

The bandwidth row is measured on the model with noise on, in lock, after the logic has measured w, from six tones of reference phase modulation (1.2 to 6.0 MHz) fitted to the linear loop. Every figure below is from the model, with blocks measured at that corner. Attempts 1 and 2 were run on copies of the tree with `signoff sim signoff/vettra.toml model --corner C`, and attempt 3's figures come from the `.ci/run` of the design as built.

- As planned, w weighted only the e = +1 and -1 codes. With 0.15 tau tones the bandwidth read 4.85, 3.26 and 8.35 MHz at tt, ss and ff, and 5.95, 2.53 and 9.50 at half that modulation. The effective G was 1.16 to 2.33 times the trimmed G, and forcing w to 0.17, 0.34 or 0.75 at tt moved the bandwidth only from 4.76 to 4.28 MHz. Cause: with the divider phase's noise at 0.15 to 0.4 tau, the mid-rise TDC acts as a bang-bang detector near zero, and when w weakens the central codes the phase error spreads until the thresholds at plus and minus one tau take over (at ff the lag side's zero bin is only 0.11 tau wide), so the gain in lock regulates itself. The tones of 0.15 tau also compress the detector.
- Attempt 1: w scales the proportional step of every code, and the integrator too, and the tones are cut to 0.03 tau in a pair of runs that share every seed and differ in the tones' sign. 2.94, 6.65 and 5.01 MHz, and the jitter at ff rose to 15.72 ps, because the weakened integrator let the DCO's flicker through.
- Attempt 2: as 1, with the in-lock measurement's kick cut to one code (it was two at ss). ss read 5.72 MHz. tt and ff were unchanged, since their kick was already one code.
- Attempt 3 (built): as 2, with the integrator unweighted. 3.87, 5.75 and 4.95 MHz at tt, ss and ff, jitter 12.19, 8.28 and 13.73 ps, phase margin 61.2, 56.4 and 57.9 degrees. At half the modulation the figures move by 4, 42 and 23 %, so the plan's rule of under 3 % is not met at any corner. At ss the in-lock measurement still reads the detector's gain at about half its small-signal value, because a one-code kick moves the phase by 0.19 to 0.35 tau, as much as the noise in lock.

The loop in lock behaves as a bang-bang loop whose gain follows the size of the signal, so a small-signal bandwidth is not well defined there, and a pair of runs cancels the shared noise only below about 1 MHz, because their TDC decisions part within cycles. The row stays open with the best figures of attempt 3. What would address it is a detector that stays linear in lock: the plan's dither unit on the fine code, or a finer TDC step near zero.
- Attempt 4 (built): the dithered TDC locking mid-line, w removed (Linear detector in lock, below). `signoff sim` of the model bench at each corner gave 2.975, 3.122 and 4.127 MHz at tt, ss and ff, phase margin 68.2, 67.7 and 65.9 degrees and jitter 9.48, 8.06 and 9.10 ps. At half the modulation the bandwidth rises by 3.77, 14.71 and 11.61 %. The trim reads G within 4 % of the model's true G at every corner (0.3516 against 0.3503 at ff), but the loop in lock behaves as if G were 1.09, 1.19 and 1.39 times the trimmed one, so ff still misses. The fine code is integer and one code moves the phase by 0.19 to 0.35 tau a cycle, as coarse as the dither's quarter stage. The plan's next step, a one-LSB dither unit on the fine code from a sigma-delta on the falling ckr edge, is not built.

- Attempt 5 (built): three causes of the excess gain in lock were found and mended, each on `signoff sim` runs of the model bench or on its noise pair rerun from that bench's measured blocks.
  - The model placed each of the TDC's edges in the lock region within a 0.45 tau bracket, so the model's dithered slope within 0.2 tau of its lock point read 1.31 to 1.54, while the dither bench measured 0.97 to 1.01 on the circuit. Fix: the model bench splits into quarters the brackets of every edge from 1.5 tau plus the largest dither delay below the lock point to 1.5 tau above it, in a second short TDC run (12 cycles, 1.3 CPU-minutes). The model's slope within 0.2 and 0.4 tau of its lock point is now 0.93 and 1.03 to 1.05. With that alone ff read 3.784 MHz and 10.66 % at half the modulation.
  - The plan's sigma-delta dither unit was tried on the model as a one-LSB unit of the DCO's own LSB weight. ff read 3.515 MHz and 8.11 %, tt 2.762 MHz and 1.68 %, ss 2.616 MHz and 3.63 %. Cause: the unit's weight (bit 0, 404 kHz at ff) differed from the DAC's steps between neighbouring codes (404 to 652 kHz), so the frequency jumped at every whole code as the sum crossed it, which acts as a small bang-bang gain. Fix (built): the sigma-delta's carry is added into the fine code on the same edge, so the code alternates between two neighbouring codes and the frequency moves continuously along the DAC's own step. No port of the DCO changes, and nothing crosses a clock domain. The noise pair from the same blocks then read 2.583, 2.980 and 3.222 MHz at tt, ss and ff, with 2.15, 0.76 and 3.45 % at half the modulation.
  - With the carry in the code the loop's gain in lock is the DAC's local step, and the DAC's steps at its major carries were 1.3 to 2.1 LSB (DCO, above). Fix: the DAC built from unit fingers. `signoff sim` of the model bench then gave 2.514, 2.499 and 2.763 MHz at tt, ss and ff, 1.27, 2.30 and 1.71 % at half the modulation, phase margins of 69.0, 68.8 and 68.6 degrees and jitter of 9.43, 8.42 and 10.86 ps. The effective G in lock is 0.96, 1.01 and 1.03 times the trimmed G.
  - The halving check is near the noise of its own measurement. At tt, three seeds of the noise pair (before the DAC fix) gave 2.15, 0.91 and 4.26 %, while the bandwidth at full modulation moved by under 0.2 %. Tones three times as long gave 4.07, 5.25 and 3.48 % at tt, ss and ff, and tones of 0.5 tau with 0.25 tau as the half gave 1.11, 4.56 and 5.25 %, both before the DAC fix. The bench keeps tones of 0.25 tau over 12000 cycles with its fixed seeds.
- In `make sweeps` at ff, 14 of the 57 lock runs at N = 20 whose map was moved by 4.4 % or more stopped the model (`band 23 column 0 was not measured`). Cause: the model measures fine 0 and 127 only at the bands where the unscaled map can settle, and stops when the loop leaves the measured codes. This is a limit of the model's measurement, not a failure of the loop, but those targets are not covered. Not mended.

## Linear detector in lock

The TDC now delays the reference by about eight line stages and a dither of 0 to 3/4 of a stage, and the decode takes both back, so the loop locks mid-line with e in quarter LSBs (README, Logic). The failures below were met on the logic bench and the RTL tests, whose plants have uniform bins of one tau on both sides of the arbiter, the eight-stage offset and quarter-stage dither steps.

- The kit's sampling flip-flops hold about 0.3 tau of hysteresis, so a threshold moved with the state a tap held from the cycle before, and the same offsets swept in another order gave other bins. Fix: a pulse clocks every tap from each rising ckr edge until the reference delay's fifth stage falls, so every sample starts from an idle line. The leftover history effect is at most 0.025 tau, and the TDC's supply current rose from 76 to 116 uA at tt.
- With ngspice's default time-step tolerance the thresholds moved by up to 0.15 tau from run to run. Fix: every TDC run sets trtol=1, which about doubles its CPU time.
- The bins on either side of the lock point came out uneven, because the falling taps' delayed clock is tuned near the arbiter. Fix: its slower inverter pair was resized (0.47/1.03 to 0.49/1.07 um), which gives bins of 1.05 and 0.90 tau at tt and 1.05 and 0.97 at ff next to the lock point (tdc bench).
- In the 10 mismatch samples at tt the slope of the dithered transfer reads 0.748 to 1.364, 7 outside 0.93 to 1.07, while the corners read 0.966 to 1.006 (dither bench). Cause: threshold mismatch of the kit flip-flops, about 0.23 tau sigma on the bins next to the lock point, and the slope over plus and minus one stage follows the bin below it. Recomputing the samples' measured edges for a dither of two stages in half-stage steps gives 0.94 to 1.18 with one sample outside. Not built, so `tdc_dither_slope_mismatch` stays in `signoff/pending`.
  - Attempt 2, a study on a working copy of the TDC, not built: each tap sampled against its complementary tap by a differential sense-amplifier latch with a set-reset output, in place of the kit flip-flops and their clearing pulse, with a stronger start driver. `signoff sim` of the dither bench gave slopes of 1.007, 1.006 and 1.004 at tt, ss and ff, and 0.982 to 1.090 in 10 mismatch samples at tt drawn with two other seeds (4 and 6 samples), one of them outside. A later variant of the same study gave 0.988 to 1.027 at the corners and 0.969 to 1.064 in 6 samples of a third seed, all inside. The samplers depart from the plan's kit flip-flops, so they wait for a review of the plan, and the tdc, model and loop benches have not run with them.
- A 2-bit LFSR, as first planned for the dither, never gives the state 00, so the averaged code would have had steps of 1/4, 1/4 and 1/2 LSB. Fix: two bits of a 15-bit LFSR stepped twice a cycle, which take all four states and are fresh every cycle.
- With the lock point eight stages down the line, the divider-first side ends eight LSB from lock, and the first decode jumped there from -7.5 to the full scale of -16.5 LSB. The trim's kicks reach that end, so the trim read G 8 % high at 2.5 times the band table's G in the RTL test, and on the logic bench the first lock's trim resized its kick, after which a wake with the ring 7.9 % fast in standby reran the search (``aux_low_wake``). Fix: the decode stays at the line's last step (-34, -8.5 LSB) beyond that end.
- With that saturation in every state, Acquire pulled half as hard from the divider-first side, and the wake from standby with the first pair 5 ns off took 64 to 73 Acquire cycles, 2.18 to 2.37 us (``standby_offsets``, limit 2 us), and test mode from a slow preset did not lock (``reset_test_mode``). Fix: every state but the trim takes -34 as full scale (-66). The wake then takes 39 to 40 Acquire cycles, 1.69 to 1.70 us.
- Centred on the lock point, the trim read G up to 3.2 % low in the noisy logic bench cases, and at tt two of six gave KP G of 0.2262 and 0.2267, outside 0.204 to 0.226. Cause: with kick excursions of about 4.7 LSB rms (one run at tt), 7 % of its samples clipped at the line's end. Fix: the trim holds the phase 1 LSB toward the reference-first side. Holds of 0, 1, 2 and 3 LSB were run on all 18 trim cases, and 0, 1 and 2 LSB on the lock cases at G = 0.93, 1.0 and 1.5: 1 LSB kept every trim case within 2.9 % and KP G within 0.211 to 0.223, and 2 LSB made the trim's range check raise cal_fail at G = 1.5, where that range ends.
- The lock windows of abs(e) <= 3 half LSBs covered a phase error under 2 LSB with the mid-rise code. Kept on half LSBs of the quarter-LSB code they cover only -1.5 to 1.75 LSB, and the wake from standby with its first pair 1.2 ns off took 1.98 us against 1.80 us. Fix: the lock detectors take the quarter-LSB code with a window of 7, under 2 LSB as before.
- The RTL test ``G 2.5 times the table's: the trim resizes once and lock comes within 1000 cycles`` failed: Acquire backed off its gain once at that G, which halved the trim's first kick, so the trim read within its window and did not resize. It stood as a listed miss. With the fine code's sigma-delta Acquire no longer backs off there, and the test passes again (one resize, G measured within 0.5 %, lock after 847 cycles), so it left the listed misses.
- The first decode stopped at the line's last step (-34) on the divider-first side beyond the line, and the sequencer took that step as full scale outside the trim. The benches' copy of the decode gave -66 there, so the tdc bench's row for full scale on that side judged another decode than the logic's. Fix: the decode gives full scale (-66) beyond the line on both sides, as the plan has it, and the trim alone takes -66 as the line's last step. The logic's behaviour is unchanged, and the benches' decode is the logic's (RTL test ``decode m=16 lead=0 pend=0 dither=1``).
- The `.ci/run` of 413a600 used 226.8 CPU-minutes against the budget of 180. Other simulations ran on up to 3 of the 8 cores throughout, and benches whose circuits did not change took about 1.3 times their CPU of the run of 338664d. The loop bench's transient took 16.7 to 22.9 CPU-minutes a corner against 11.8 to 12.8, more than the shared machine explains, because in lock the fine code's sigma-delta now switches the DAC every reference cycle, each switch a set of 100 ps code edges, and the DAC has 18 more devices. Not mended: `ci_cpu` and `loop_cpu` stand in `signoff/pending`.

## Tracking over temperature

The drift case of the model bench (tt, N = 22) scales the map from the DCO's frequency at band 16, fine 64 and aux 8 at -40 C to its frequency at 125 C, both measured on the schematic in the same bench (0.772 and 1.132 GHz, a factor of 1.467).

- At -40 C the fastest band at fine 64 and aux 8 runs at 1.034 GHz, below the 1.10 GHz of N = 22, so every band counts slow, the search fails and cal_fail rises at 9.57 us. Cause: the constant-gm bias current falls to 16.0 uA at -40 C, and the ring follows it. Not mended (see the pending list and the Corners and crossings document).
- Even from a good start the loop can't follow the whole drift. In a scratch run at N = 20, the only ratio that locks at -40 C, aux reached its rail at +6.1 %, the fine code at +8.0 %, and lock was lost at +8.2 %. The search then relocked, four times over the ramp. A ramp from 0.97 to 1.03 at the same rate holds lock (row drift_recentring), with aux moving from 8 to 1.
- A band step in Track, tried on a scratch copy of the logic: when aux sits at its rail, the band steps by one and aux moves back by a fixed number of units. With 3 units lock was lost at the first step (+6.9 %), with 2 units it held through three steps to +11.8 % and was lost at the next. Cause: the bank's steps run from 1.2 to 4.7 aux units, so no fixed compensation fits. Not kept.
- A switched-capacitor reference for the DCO was simulated as a study (Corners and crossings, Switched-capacitor reference on transistors). Its first versions failed in these ways. With the capacitors charged toward vdd and an nfet input pair, the sensed node sat 40 to 90 mV off its reference, because the pfet's 1.0 to 1.1 V threshold left the pair too little headroom. Fix: the node at vdd/6 with a pfet pair in its own well. An amplifier of 1 to 2 uA slewing a 1.25 pF integrator took 0.8 to 1.8 us to start. Fix: a start-up device that empties the integrator while the output is low, and about 3.5 uA in the amplifier. A 300 kohm zero resistor with about 250 fF of mirror gates put a pole near crossover, and the start overshot to five times its final current. Fix: 100 kohm with 1.2 pF, shorter mirror devices, and the output filter outside the loop.

