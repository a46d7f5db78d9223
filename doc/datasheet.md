# Vettra datasheet

Vettra is an all-digital PLL with a duty-cycle corrector for SKY130. It makes the 1.00, 1.05 or 1.10 GHz transmit clock of a 2.0 to 2.2 Gb/s half-rate serializer from a 50 MHz reference, at 1.8 V within 5 % and from -40 to 125 C. The serializer fires on both edges of the clock, so the corrector is part of the IP and servos the duty cycle at the serializer's own clock pins.

A three-stage differential ring DCO is divided by N = 20, 21 or 22 in a pulse-swallow counter around a 10/11 prescaler of current-mode latches. A 16-stage TDC measures the divided edge against the reference. The logic searches the DCO's band, trims the loop gain to the measured TDC and DCO gains, and then tracks with a proportional-integral filter. Every block that runs at the oscillator's rate is a transistor circuit. The prescaler is drawn, and every figure that involves it comes from its extracted layout.

## Block diagram

```
ref_in -> refbuf --ckr-----------------+-------------------------> logic
                                        v
                       div_d  +--------------------------+  therm[15:0], lead, pend
          logic ------------->| tdc: retime, PFD, line   |------------------> logic
            ^                 +--------------------------+
            |  ckp                 ^ ckd
            +-------------------------------------------+
 logic: band[4:0], fine[6:0], aux[3:0] -> dco --ckv_p/ckv_n--+-> prescaler /10 /11 --ckp-+
 logic: mc ---------------------------------------------------|------^
 logic: dcc_en --------------> dcc <--------------------------+ <-- ck_tx (sense)
                               dcc --ckc--> outbuf --ck_tx--> serializer clock pins
 bias: nbias, pbias to dco, prescaler, dcc
```

| Block | Source | Function |
|---|---|---|
| vettra_bias | spice/vettra_bias.spice | Constant-gm reference, 20 uA, with a start-up that leaves the zero-current state within 0.1 us. Stays on in standby |
| vettra_refbuf | spice/vettra_refbuf.spice | Schmitt input and inverter, ckr |
| vettra_dco | spice/vettra_dco.spice | Three-stage differential ring on nfet_01v8_lvt at twice minimum length. 5-bit MIM band bank, 7-bit fine DAC and 4-bit auxiliary DAC (one unit is 16 fine LSBs), both built from unit fingers at one current density and steering their units between the ring's tail and a dump |
| vettra_prescaler | layout/vettra_prescaler.tcl, spice/vettra_prescaler.spice | Divide-by-5/6 core of current-mode latches and a divide-by-2, so divide-by-11 alternates five and six. Drawn, 75.78 by 51.78 um |
| vettra_tdc | spice/vettra_tdc.spice | Retime flip-flop, a reference delay of about eight line stages and a dither delay of 0, 1/4, 1/2 or 3/4 stage set by dith0 and dith1, PFD of kit flip-flops with a reset delay, 16 inverters sampled by kit flip-flops |
| vettra_dcc | spice/vettra_dcc.spice | Differential-to-CMOS input, current-starved inverter pair, RC duty detector on ck_tx and an error amplifier |
| vettra_outbuf | spice/vettra_outbuf.spice | Tapered inverters into the serializer's load |
| vettra_logic | rtl/*.sv | Sequencer, band search, gain trim, PI filter, lock detection, aux recentring, swallow counter and register block |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V within 5 % |
| ref_in | input | 50 MHz reference, CMOS levels |
| rst_n | input | Reset, active low. Its release starts the cold start and calibration |
| ck_tx | output | 1.00, 1.05 or 1.10 GHz clock into the serializer's clock pins (16 sky130_fd_sc_hd__dfxtp_1 clock pins and 100 fF of wire) |
| lock | output | Lock flag, synchronous to ckr |
| cal_fail | output | Calibration failed. The codes are held and lock is never reported until the next ratio write or reset |
| reg_addr[3:0], reg_wdata[7:0], reg_we | input | Register bus, sampled on the rising edge of ckr (the buffered ref_in) |
| reg_rdata[7:0] | output | Register read data, combinational from reg_addr |

The transistor top level used by the benches, `spice/vettra_top.spice`, brings out ref_in, rst_n, ck_tx, lock and the error code e[7:0] (quarter LSBs, two's complement) for observation. It ties the register bus off, and the reset values of the registers come from parameters of the co-simulated logic.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.71 | 1.80 | 1.89 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Reference frequency | | 50 | | MHz |
| Output frequency (N = 20, 21, 22) | 1.00 | 1.05 | 1.10 | GHz |
| Load on ck_tx | | 16 dfxtp_1 clock pins and 100 fF | | |

Sign-off runs every bench at three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C), and mismatch rows at 10 fixed-seed samples at tt. The crossings of these ranges (slow and cold, fast and hot at low supply, passives against transistors) are run outside CI and recorded in `doc/corners.md` and `doc/sweeps.md`. Note that the DCO does not yet cover these ranges everywhere: at the crossings and at tt and -40 C its band map misses part of 1.00 to 1.10 GHz, and after calibration it follows only part of the temperature range (see Temperature and supply drift, and Unmet rows).

## Using Vettra

### Start-up and calibration

After rst_n is released, the logic goes through the states below without any register write. The state can be read in the status register. Times are reference cycles of 20 ns.

| State | Code | What happens | Cycles |
|---|---|---|---|
| Start-up | 0 | Fine code 64, aux 8, dco_boost high for 40 cycles so that the DCO's mirror filters charge fast | 51 (12 on a wake from standby) |
| Band search | 1 | Holds the prescaler at /10, counts ckp over 80 cycles against 8N after 2 cycles of settling, five binary steps, and takes the nearer of the two bands that bracket 8N | about 426 (about 256 after a ratio change) |
| Acquire | 2 | Restarts the divider and TDC on a ckr edge, runs with gains from a table indexed by band, and ends after 8 cycles with the phase error under 2 LSB (abs(e) <= 7 quarter LSBs) | at most 152 |
| Trim | 3 | Adds kicks of plus or minus d from a 63-cycle m-sequence to the fine code, correlates each kick with e over three periods, measures G and sets KP = M 2^-E for KP G = 0.215 and KI = KP / 32 | 227 |
| Track | 4 | Runs with the trimmed gains, recentres aux, and raises lock after 32 cycles with the phase error under 2 LSB. The corrector is enabled at lock | about 33 to lock |
| Failed | 5 | cal_fail is raised, the nearest codes are held and lock is never reported | |

Lock from reset release takes at most 15.62 us over the three corners, all three ratios, targets across a band step and two seeds of starting phase (model, CI run of 345d491). With the targets moved across two band steps in 1 MHz steps and over 50 seeds, `make sweeps` found at most 15.84 us (model, `doc/sweeps.md`). Wait for lock before you start the serializer. ck_tx toggles from start-up on, at a frequency that moves during calibration, and its duty cycle is corrected from lock on.

![Lock from reset on the model at tt](model_lock.png)

### Ratio change

Write S (N = 20 + S) to the control register. The search reruns from the band that the old band and N_new / N_old predict, over eight bands in three steps, and lock is cleared until the new lock. Relock from N = 20 to 22 takes at most 10.94 us (model, CI run of 345d491). Every change among 20, 21 and 22 at every corner took at most 11.44 us in `make sweeps` (`doc/sweeps.md`).

### Standby

Set the standby bit. The DCO, the corrector and the output buffer turn off, the prescaler and TDC are held in reset, the sequencer stops, and band, aux, fine code, integrator, gains and the calibration-valid flag are kept. The bias stays on. When you clear the bit, the logic waits 12 reference cycles for the DCO and releases the divider on a ckr edge. With the calibration-valid flag set, the loop goes through Acquire to Track with no search and no trim, and relocks within 1.52 us (model, CI run of 345d491). With the flag clear (a ratio written in standby, or standby entered before the first trim ended) it starts at the band search.

### Temperature and supply drift

In Acquire and Track, when the fine code leaves 24 to 103, aux takes over one unit (16 fine LSBs) and the integrator moves 16 codes back toward the centre in the same cycle, so the output moves only by the mismatch of the two DACs. Fine code and aux together cover about plus and minus 5 % of the carrier around the calibrated point, depending on the band and on where the code locked.

That is less than the ring moves with temperature. At a fixed code (band 16, fine 64, aux 8) the DCO runs at 0.772 GHz at -40 C and 1.132 GHz at 125 C at tt, a factor of 1.467, because its bias current follows the constant-gm reference (model bench at tt, DCO runs on the schematic at both temperatures). The model's drift case shows what you can expect:

| Case (model at tt) | Result |
|---|---|
| Map ramped from 0.97 to 1.03 of its tt frequency, N = 22 | Lock held, aux moved from 8 to 1 |
| Map ramped from the -40 C to the 125 C frequency, N = 22 | No lock at -40 C: the fastest band at fine 64 runs at 1.034 GHz, the search fails and cal_fail rises at 9.57 us |
| Same ramp at N = 20 (a scratch run, not a bench) | Lock from -40 C, aux at its rail at +6.1 %, lock lost at +8.2 %, and the search relocks, four times over the ramp |

At about 0.23 % per C, a ramp of plus and minus 3 % is about 25 C, so at tt Vettra holds lock through a temperature change of roughly 25 to 35 C after calibration. Beyond that, loss of lock reruns the search and lock is low for about 11 to 14 us. At tt and -40 C the 1.10 GHz clock can't be calibrated at all. Both come from the DCO's bias and are listed under Unmet rows. The supply acts in the same way. A change across its whole range after calibration, such as 1.89 V to 1.71 V at ff, moves the ring further than fine code and aux follow, so lock drops and the search reruns.

In Track, 8 cycles of full-scale e or 64 cycles with the fine code at a rail are a loss of lock: lock drops, the calibration-valid flag clears and the search reruns. Two reruns without lock raise cal_fail.

### Calibration failure

cal_fail rises when the search count is above or below 8N in every band, when the search has been rerun twice without lock, or when the trim's correlation is negative or gives G outside 0.05 to 1.5. The cause is in the status register. A ratio write or a reset clears it.

## Registers

The bus is 8 bits wide, synchronous to ckr and written on its rising edge.

| Address | Field | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | S | [1:0] | 2 | N = 20 + S. 3 is stored as 2. A change reruns the search and clears the calibration-valid flag |
| 0x0 | standby | [2] | 0 | DCO, corrector and output buffer off, divider and TDC held, sequencer frozen |
| 0x0 | test | [3] | 0 | Track with the manual codes and gains |
| 0x0 | DCC force | [4] | 0 | Corrector on without lock, except in standby |
| 0x1 | band | [4:0] | 16 | Manual band (test mode) |
| 0x2 | fine | [6:0] | 64 | Manual fine code. A write in test mode loads the code and the integrator |
| 0x3 | aux | [3:0] | 8 | Manual aux code (test mode) |
| 0x4 | M, E | [4:0], [7:5] | 19, 5 | Manual KP = M 2^-E. E = 0 is stored as 1 |
| 0x5 | KI shift | [2:0] | 5 | Manual KI = KP 2^-shift |
| 0x6, 0x7 | search count | [7:0], [0] | 0 | Last search count, bit 8 in 0x7 (read only) |
| 0x8 | status | [2:0], [3], [4], [5], [7:6] | 0 | State, lock, cal_fail, calibration valid, failure cause (1 search, 2 two reruns without lock, 3 trim) |
| 0x9, 0xA, 0xB | band, fine, aux | [4:0], [6:0], [3:0] | | Codes in use (read only) |
| 0xC, 0xD | G | [7:0], [4:0] | 0 | G measured by the trim, 13 bits with 12 fractional (read only) |
| 0xE | KP | [4:0] M, [7:5] E | | KP in use (read only) |
| 0xF | e | [7:0] | 0 | Last phase error taken by the loop, in quarter LSBs, two's complement (read only) |

## Performance

Each figure names its run and whether it comes from the model, the schematic or the extracted layout. "CI of 345d491" is the `.ci/run` of commit 345d491 on a clean clone with an empty HOME, which ran `signoff run` on both configurations (200.8 CPU-minutes and 36 minutes of wall time, with no other simulation on the machine). Model figures come from the real-number model fitted in the same run to that corner's block benches. Every noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient.

### Specification rows

| Row | Limit | tt | ss | ff | Mismatch (10 at tt) | From | Run |
|---|---|---|---|---|---|---|---|
| DCO lowest frequency (GHz) | at most 0.95 | 0.783 | 0.730 | 0.853 | | schematic | CI of 345d491 |
| DCO highest frequency (GHz) | at least 1.16 | 1.298 | 1.237 | 1.371 | | schematic | CI of 345d491 |
| Band overlap (% of step) | at least 20 | 72.8 | 76.0 | 70.6 | | schematic | CI of 345d491 |
| Fine DAC's local gain across its major carries, least and largest, of the mean from 24 to 103 (project rows) | 0.94 to 1.06 | 1.004, 1.013 | 1.012, 1.051 | 1.000, 1.033 | | schematic | CI of 345d491 |
| Prescaler range, /10 and /11 (GHz) | 0.7 to 1.4 | 0.30 to 3.82 | 0.30 to 3.22 | 0.30 to 4.43 | top 3.38 to 3.73 | extracted | CI of 345d491 |
| Bandwidth in lock (MHz) | 2 to 3.5 | 2.569 | 2.509 | 2.727 | | model | CI of 345d491 |
| Bandwidth change at half the modulation (%, project row) | at most 3 | 1.06 | 1.46 | 1.12 | | model | CI of 345d491 |
| Phase margin (degrees) | at least 50 | 68.9 | 68.8 | 68.7 | | model | CI of 345d491 |
| Lock from reset (us) | at most 20 | 15.52 | 15.52 | 15.62 | | model | CI of 345d491 |
| Relock, N = 20 to 22 (us) | at most 15 | 10.86 | 10.94 | 10.94 | | model | CI of 345d491 |
| Jitter, 10 kHz to 25 MHz (ps rms, estimate) | at most 15 | 7.40 | 7.15 | 8.14 | | model with simulated device noise | CI of 345d491 |
| DCO noise generator against the estimated spectrum, 10 kHz to 25 MHz (dB, project row) | at most 0.5 | 0.143 | 0.124 | 0.167 | | model | CI of 345d491 |
| Duty cycle after correction, worse of 1.00 and 1.10 GHz (%) | 48 to 52 | 50.33 | 49.91 | 50.64 | 49.62 to 50.80 | schematic | CI of 345d491 |
| Duty cycle with the corrector off, worse of the two (%) | reported | 54.12 | 61.52 | 47.79 | 51.89 to 58.37 | schematic | CI of 345d491 |
| Power in lock at 1.10 GHz (mW) | at most 22 | 7.10 | 6.58 | 7.66 | | schematic, extracted prescaler | CI of 345d491 |
| Reference spur (dBc, stretch) | at most -35 | -97.5 | -83.3 | -93.4 | | model | CI of 345d491 |
| Relock from standby (us, stretch) | at most 2 | 1.44 | 1.52 | 1.52 | | model | CI of 345d491 |
| Transistor loop locked, N = 22 | 1 | 1 | 1 | 1 | | schematic, extracted prescaler | CI of 345d491 |
| Model against transistors after an 8 LSB step, phase error in time (% of step) | at most 20 | 3.79 | 3.52 | 1.40 | | model and schematic | CI of 345d491 |
| TDC dither step, smallest and largest (tau, project rows) | 0.2 to 0.3 | 0.252, 0.257 | 0.250, 0.254 | 0.257, 0.264 | 0.238 to 0.265 | schematic | CI of 345d491 |
| Slope of the dithered TDC at lock (project row) | 0.93 to 1.07 | 1.006 | 0.984 | 0.966 | 0.748 to 1.364 (missed) | schematic | CI of 345d491 |

### Logic timing and size

`make flow` takes the logic through the stock OpenROAD flow for sky130hd with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) corners and a 5 % derate, ckr at 50 MHz and ckp at 200 MHz, and mc constrained to reach the prescaler within 4 ns of a rising ckp edge. The one full run was stopped after 58 minutes, in the re-route that follows the antenna repair, so the figures below are from its global-routed layout, not from a finished and extracted one.

| Figure | slow | fast | ss_n40C_1v60 |
|---|---|---|---|
| Worst setup slack (ns) | -27.8 | -2.5 | -35.1 |
| Worst hold slack (ns) | 0.439 | 0.131 | 0.291 |
| mc slack to the prescaler (ns) | 1.389 | 3.116 | 0.985 |

The logic has 15,070 instances and 105,541 um2 of cells. Setup fails on the PI filter's path from the TDC outputs through the decode, the w and KP products, the integrator and its clamps to the fine code, which takes 38.5 ns at the slow corner against the 9.7 ns left in half a reference period. Detailed routing reached 0 DRC violations before the antenna repair. The flow takes over 90 CPU-minutes, so it does not run in CI.

### Power by block

Each block's supply current comes from its own bench at tt on the schematic (the prescaler extracted), each near its operating point, in the CI run of 345d491. The whole-loop figure comes from the loop bench in lock at 1.10 GHz.

| Block | Current (mA) | Power (mW) | Where it was measured |
|---|---|---|---|
| DCO | 1.80 | 3.24 | dco bench, the band and fine code nearest 1.10 GHz |
| Prescaler | 1.05 | 1.88 | prescaler bench, 1.05 GHz input |
| Duty-cycle corrector | 0.52 | 0.94 | duty bench, 1.10 GHz, corrected |
| Output buffer into the serializer's load | 0.41 | 0.75 | duty bench, 1.10 GHz |
| TDC | 0.116 | 0.21 | tdc bench, 50 MHz reference |
| Reference buffer | 0.004 | 0.007 | tdc bench |
| Sum of the blocks | | 7.03 | |
| Whole loop in lock (limit 22) | | 7.10 at tt, 6.58 at ss, 7.66 at ff | loop bench, CI run of 345d491 |

The bias reference is not measured alone. It is the main part of the 0.07 mW between the sum and the whole loop. The logic is not included, because the benches co-simulate it.

### Jitter by source

The noise budget (`make budget`) carries each source of the model bench's noise run through the loop's linear transfer functions with the gains that the run measured, the DCO's as the estimated spectrum of each of its sources. The figures are ps rms from 10 kHz to 25 MHz at tt, from `make budget` on commit 345d491 (its own model bench run at tt, schematic blocks), and every one is an estimate. The TDC's quantization is taken as white, and the fine code's as the sigma-delta's white error differenced once.

| Source | tt |
|---|---|
| DCO tail mirror | 5.71 |
| DCO ring devices | 2.15 |
| DCO bias reference and first mirror | 1.29 |
| DCO DAC mirror | 1.05 |
| Fine-code quantization, first-order sigma-delta | 2.11 |
| TDC quantization, dithered | 3.54 |
| Reference buffer | 0.04 |
| TDC start path | 0.19 |
| Prescaler output | 0.25 |
| Retime flip-flop | 0.20 |
| TDC stop path | 0.20 |
| Budget total (root sum of squares) | 7.56 |
| Model's integrated jitter | 7.40 |

The budget and the model agree within 2.2 % at tt, because the dithered TDC and the fine code's sigma-delta keep the loop linear in lock, and the model's DCO noise follows the estimated spectrum within 0.14 dB. Flicker of the edge paths is left out of both, and was bounded at 0.8 to 1.6 ps in the loop band by the edge-noise estimate. The tail mirror's own flicker now leads. The bias reference's flicker reaches the ring through the mirror-gate filters, whose 8 kHz corner keeps it far below the loop's bandwidth.

![Phase noise by source at tt (estimate)](phase_noise.png)

The DCO alone, free-running at band 16 and fine 64, has an estimated phase noise of -90.1, -91.9 and -88.2 dBc/Hz at 1 MHz at tt, ss and ff, read from the estimated spectrum (dco bench, schematic, CI run of 345d491). The model's jitter at ss and ff is in Specification rows.

### Supply pushing

The loop removes supply noise only within its bandwidth, so you must keep the supply of Vettra quiet above a few MHz. The dco bench measures the ring's frequency at band 16, fine 64 and aux 8 with the supply 50 mV above and below the corner's value, once with the DCO and the bias reference moved together and once with the DCO's supply alone (schematic, dco bench at each corner, CI run of 345d491).

| Supply pushing (MHz/V) | tt | ss | ff |
|---|---|---|---|
| DCO and bias reference together | 389 | 546 | 333 |
| DCO alone | 200 | 295 | 171 |

At tt, 1 mV rms of supply noise at 10 MHz, above the loop's bandwidth, moves the output by 0.39 MHz rms and adds about 5.6 ps rms of jitter, so the supply must be regulated or filtered to well under 1 mV rms above a few MHz. A change of 5 % from the supply at calibration moves the ring by about 3.6 %, which the loop follows with fine code and aux.

## Plots

![DCO band maps at tt, ss and ff](dco_tuning.png)

![Model lock from reset at tt, N = 22](model_lock.png)

![Lock of the transistor loop from an 8 LSB step at tt](lock_transient.png)

`doc/dco_tuning.png` and `doc/model_lock.png` are drawn by `make sweeps` (`scripts/sweeps.py`) from the run recorded in `doc/sweeps.md`. `doc/lock_transient.png` is drawn by `scripts/plot_results.py` from a loop bench run at tt on the schematic prescaler, before it was drawn. `doc/phase_noise.png` is drawn by `make budget` and `doc/prescaler_layout.png` by `scripts/plot_layout.py`.

![Prescaler layout](prescaler_layout.png)

## Unmet rows and open items

Each of these stands in `signoff/pending` with its reason, and the sign-off verdict is therefore `SIGNOFF OPEN`.

| Row or item | Limit | Best figure | Why, and what was tried |
|---|---|---|---|
| Slope of the dithered TDC in mismatch | 0.93 to 1.07 | 0.748 to 1.364 in 10 samples at tt, 7 outside (CI of 345d491) | Threshold mismatch of the kit flip-flops leaves the bins next to the lock point with about 0.23 tau sigma. A dither of two stages would give 0.94 to 1.18 on the same samples (computed from their edges). Differential sense-amplifier samplers in place of the kit flip-flops gave 0.982 to 1.090 in 10 samples of two other seeds, one outside (a study, not built, because it departs from the plan) |
| Lock held from -40 to 125 C | 1 | 0. A ramp of plus and minus 3 % holds | See Temperature and supply drift. A band step in Track with a fixed aux compensation lost lock at its first mismatched step. A switched-capacitor reference for the DCO, simulated on transistors as a study, cuts the drift at a fixed code to 1.092 and closes the crossings below, but is not built into the design (Corners and crossings) |
| DCO range at the crossings | 0.95 to 1.16 GHz | Lowest 1.077 GHz at ff, 125 C, 1.71 V and 1.013 GHz at tt with low R and C; highest 0.881 GHz at ss, -40 C and 1.130 GHz at tt with high R and C (the lowest from `make sweeps`, the highest from the scratch runs in Corners and crossings, because the dco bench stops at those two; schematic) | The constant-gm bias current runs from 13 to 28 uA across them. The switched-capacitor reference above covers every crossing in its study |
| Setup slack of the logic | at least 0 ns | -27.8 ns at the slow corner (global route) | The PI filter's half-cycle path. Precomputing the gain products and a faster thermometer decode were identified and not built |
| Hold slack and routing violations | at least 0 ns, none | +0.131 ns and 0 DRC violations before the antenna repair (global and detailed route, not finished) | The flow takes over 90 CPU-minutes, mostly because the trim's correlators and dividers are about 70 % of the logic |
| CPU time of CI and of the benches | 180 CPU-minutes in all; plan: model 5, loop 20 aimed at, flow 8, dither 1 aimed at | 200.8 CPU-minutes in all, model 11.4 to 13.1, loop 19.8 to 21.8 a corner, dither 2.4 to 3.3 a run (CI of 345d491, with no other simulation on the machine) | The TDC runs hold trtol=1, the model measures the lock region's bins, the dither delays and split brackets near the lock point, and in lock the fine code's sigma-delta switches the DAC every cycle of the loop bench's transient |
| Bandwidth change at half the modulation over other seeds | at most 3 % | Within the row on the model bench's seeds (1.06 to 1.46 %), but 9 of 16 other seed sets at tt read beyond 3 %, mean -2.8 % (model, a study outside CI) | The TDC's bins beside the lock point (0.90 and 1.01 tau at tt) leave one gap of 0.15 tau between the dithered thresholds, which the lower noise in lock smooths less. With the DCO's former noise the mean at tt was -0.9 % |
| Lock over two band steps of targets at ff | | 43 of 57 runs at N = 20 locked, within 15.74 us (`make sweeps`) | From a map moved by 4.4 % the model leaves the bands whose fine columns it measured and stops, so those targets are not covered |
| Band search count read | | | The search reads its count on a time-out even while the synchronised count-active flag is high. Found by reading the RTL, not tested |

