# Vettra

Vettra is an all-digital PLL with a duty-cycle corrector on SKY130. It makes the 1.00, 1.05 or 1.10 GHz transmit clock of a 2.0 to 2.2 Gb/s half-rate serializer from a 50 MHz reference, at 1.8 V within 5 % and from -40 to 125 C. Because the serializer fires on both clock edges, the corrector ships inside the IP.

A three-stage differential ring DCO on nfet_01v8_lvt is tuned by a 5-bit MIM capacitor bank, a 7-bit fine current DAC and a 4-bit auxiliary DAC that recentres the fine code. A pulse-swallow counter around a differential 10/11 prescaler of current-mode latches divides it by N = 20, 21 or 22. A 16-stage TDC compares the divided edge with the reference, and SystemVerilog logic closes the loop with a proportional-integral filter. The corrector sits between the DCO and the output buffer and servos the duty cycle seen at the serializer's clock pins.

```
ref_in -> refbuf --ckr-----------------+-------------------------> logic
                                        v
                       div_d  +--------------------------+  therm[15:0], lead, pend
          logic ------------->| tdc: retime, PFD, line   |------------------> logic
            ^                 +--------------------------+
            |  ckp                 ^ ckd
            +-------------------------------------------+
 logic: band[4:0], fine[6:0] -> dco --ckv_p/ckv_n--+-> prescaler /10 /11 --ckp-+
 logic: mc -----------------------------------------|------^
 logic: dcc_en --------------> dcc <---------------+ <-- ck_tx (sense)
                               dcc --ckc--> outbuf --ck_tx--> serializer clock pins
 bias: nbias, pbias to dco, prescaler, dcc
```

## Results

The datasheet, `doc/datasheet.md`, is the user guide: pins, registers, start-up and calibration, every figure at tt, ss and ff and in mismatch with the run that made it, power by block, jitter by source, supply pushing and the rows that are not met. The short table below gives the specification's rows. Every figure in it comes from the `.ci/run` of commit 345d491 on a clean clone with an empty HOME (200.8 CPU-minutes and 36 minutes of wall time, `SIGNOFF OPEN`), except the flow's, which come from `make flow` outside CI on the logic before w was removed, as the datasheet says. The prescaler is simulated from its extracted layout in every bench and every other block from its schematic. Model figures come from the real-number model fitted at that corner, and every noise figure is an estimate.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| DCO range (GHz) | 0.95 to 1.16 at least | 0.783 to 1.298 | 0.730 to 1.237 | 0.853 to 1.371 | dco |
| Band overlap (% of step) | at least 20 | 72.8 | 76.0 | 70.6 | dco |
| Fine DAC's local gain across its major carries, of the mean (project rows) | 0.94 to 1.06 | 1.004 to 1.013 | 1.012 to 1.051 | 1.000 to 1.033 | dco |
| Prescaler range, /10 and /11, extracted (GHz) | 0.7 to 1.4 at least | 0.30 to 3.82 | 0.30 to 3.22 | 0.30 to 4.43 | prescaler |
| Bandwidth in lock (MHz) | 2 to 3.5 | 2.569 | 2.509 | 2.727 | model |
| Bandwidth change at half the modulation (%, project row) | at most 3 | 1.06 | 1.46 | 1.12 | model |
| Phase margin (degrees) | at least 50 | 68.9 | 68.8 | 68.7 | model |
| Lock from reset (us) | at most 20 | 15.52 | 15.52 | 15.62 | model |
| Relock, N = 20 to 22 (us) | at most 15 | 10.86 | 10.94 | 10.94 | model |
| Jitter, 10 kHz to 25 MHz (ps rms, estimate) | at most 15 | 7.40 | 7.15 | 8.14 | model |
| DCO noise generator against the estimated spectrum, 10 kHz to 25 MHz (dB, project row) | at most 0.5 | 0.143 | 0.124 | 0.167 | model |
| Lock held from -40 to 125 C (project row) | 1 | 0 (missed) | | | model |
| Duty cycle after correction, 1.00 and 1.10 GHz (%) | 48 to 52 | 50.33 | 49.91 | 50.64 | duty |
| Power in lock at 1.10 GHz (mW) | at most 22 | 7.10 | | | loop |
| Reference spur (dBc, stretch) | at most -35 | -97.5 | -83.3 | -93.4 | model |
| Relock from standby (us, stretch) | at most 2 | 1.44 | 1.52 | 1.52 | model |
| Transistor loop locked | 1 | 1 | 1 | 1 | loop |
| Model against transistors, phase error in time (% of step) | at most 20 | 3.79 | 3.52 | 1.40 | loop |
| TDC dither step (tau, project row; 10 mismatch samples at tt 0.238 to 0.265) | 0.2 to 0.3 | 0.252 to 0.257 | 0.250 to 0.254 | 0.257 to 0.264 | dither |
| Slope of the dithered TDC at lock (project row; 10 mismatch samples at tt 0.748 to 1.364, missed) | 0.93 to 1.07 | 1.006 | 0.984 | 0.966 | dither |
| Logic bench failures | 0 | 0 of 76 | | | logic |
| Setup slack, slow corner (ns) | at least 0 | -27.8 (missed; global route, `make flow`, outside CI) | | | flow |
| Hold slack, fast corner (ns) | at least 0 | 0.131 (global route, outside CI) | | | flow |

Every row that is not met stands in `signoff/pending` with its reason, so the sign-off verdict is `SIGNOFF OPEN`, not a pass. The datasheet's last section gives each one with its best figure.

![DCO band maps at tt, ss and ff](doc/dco_tuning.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines (`signoff help` is its manual). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which gives the reason for each item.

Set up and run it from the project's root:

```
make cosim prescaler-gds
signoff run signoff/prescaler.toml
signoff run signoff/vettra.toml
```

The first command builds the co-simulation library of the logic from source with Verilator and draws the prescaler's layout with Magic. The second signs off the drawn prescaler alone (DRC, LVS, extraction and its range on the extracted netlist at each corner). The third runs every bench at the typical, slow and fast corners, with the prescaler simulated from its extraction, and holds each figure to the specification's limits. `signoff/vettra.limits.toml` and `signoff/prescaler.limits.toml` are locked copies and are never edited. `make signoff` runs every configuration in `signoff/`.

## Commands

| Command | What it does |
|---|---|
| `make loop CORNER=ss N=22` | Runs the whole loop on transistors in ngspice, with the logic co-simulated through d_cosim and Verilator, started near lock with a phase step of 8 TDC LSB, and compares it with a model run from the same start. CORNER is tt, ss or ff and N is 20, 21 or 22. |
| `make model CORNER=ff` | Measures the blocks at that corner, fits the real-number model to them and runs it in Icarus around the RTL. Prints lock, relock and standby times, the trim's G against the model's true G, the spur and the linear loop's figures. |
| `make test` | Runs the unit tests of the measurement code, the logic's Icarus testbench, then `signoff run` on each configuration in `signoff/`. |
| `make prescaler-gds` | Draws the prescaler from `layout/vettra_prescaler.tcl` with Magic and writes `build/gds/vettra_prescaler.gds`. |
| `make budget` | Runs the model bench at tt, carries each noise source of that run through the loop's transfer functions, prints the jitter by source and draws `doc/phase_noise.png`. It installs matplotlib into `build/python` the first time. |
| `make cosim` | Builds `build/cosim/vettra_cosim.so`. |
| `python3 tests/logic/run.py` | The self-checking logic bench around the model's plant, with typed plants. |
| `make sweeps` | Runs the band maps at tt, ss and ff, lock and relock on the model over every change of N, the map moved over two band steps and 50 seeds at every corner, and each block's shortest bench at the crossings of the specification's ranges. Writes `doc/sweeps.md`, `doc/dco_tuning.png` and `doc/model_lock.png`, and exits with status 1 when it records a failure. It is not part of CI. |
| `make flow` | Takes the logic through the stock OpenROAD flow for sky130hd into `build/flow` and times it at the slow and fast corners and at ss_n40C_1v60. |

An unknown corner or ratio stops `make loop` and `make model` with a message that lists the allowed values.

On a fresh machine two commands do all the set-up. `make loop CORNER=tt N=22` runs the main job, and `make test` passes the tests, which is what `.ci/run` calls. Each builds or installs what it needs: numpy and pytest from PyPI where they are missing, the co-simulation library with Verilator and the prescaler's layout with Magic. You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `FLOW_HOME`, Magic, Netgen, KLayout, Python 3 and the sky130A PDK under `PDK_ROOT`.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, on the PDK's devices, with junction areas and estimated wire loads. The prescaler is drawn, so its schematic carries no wire loads and every bench simulates its extraction. `spice/vettra_top.spice` connects them with the co-simulated logic and is not a listed cell.

| Block | Ports after vdd vss | Function |
|---|---|---|
| vettra_bias | pd nbias pbias | Constant-gm reference with a start-up that leaves the zero-current state within 0.1 us, 20 uA |
| vettra_refbuf | ref_in ckr | Schmitt input and inverter |
| vettra_dco | en boost nbias band0..band4 fine0..fine6 aux0..aux3 ckv_p ckv_n | Three-stage differential ring, 5-bit band bank, 7-bit fine and 4-bit auxiliary steering DACs (one aux unit is 16 fine LSBs), filtered mirror gates shorted while boost is high |
| vettra_prescaler | en rst nbias ckv_p ckv_n mc ckp | Divide-by-5/6 core of current-mode latches, then divide-by-2 (mc = 1 selects 11) |
| vettra_tdc | rst ckr ckp div_d dith0 dith1 ckd therm0..therm15 lead pend | Retime flip-flop, reference delay of about eight stages and a dither delay of 0 to 3/4 stage, PFD, 16-stage line sampled by kit flip-flops |
| vettra_dcc | en nbias ckv_p ckv_n ck_sense ckc | Differential-to-CMOS input, current-starved pair, RC duty detector and error amplifier |
| vettra_outbuf | ckc ck_tx | Tapered inverters into 16 dfxtp_1 clock pins and 100 fF |

The prescaler samples mc on the input edge that raises ckp, so a value set after a rising edge of ckp sets the length of the output period that starts one ckp cycle later. mc may change from 0 to 4 ns after the rising edge of ckp.

## Logic

The logic in `rtl/` runs in two clock domains, ckr (50 MHz) and ckp. The sequencer, the PI filter and the lock detectors act on the falling edge of ckr, the registers and div_rst on the rising edge, and the search counter on ckp. The swallow counter divides by 11 for S of every two prescaler cycles, so N = 20 + S.

The TDC delays the reference by about eight line stages before its PFD, and by a further 0, 1/4, 1/2 or 3/4 of a stage set by dith0 and dith1. In lock the divided edge therefore falls among the line's own stages, eight from the arbiter. The logic drives the dither from a 15-bit LFSR stepped twice a reference cycle, so both bits are fresh every cycle, and changes it on the falling edge. The decode forms e in quarter LSBs from the stages passed m and the sign s (+1 when the reference came first), e = 2 s (2m + 1) + 32 + dither, which takes the eight-stage offset and the dither of that edge back. Beyond the line e is full scale with the sign of lead, +66 or -66 (16.5 LSB). On the divider-first side the line ends eight stages past the lock point, where e is at most -30. Averaged over the dither the code is a staircase of quarter steps, which the noise in lock smooths into a line whose slope is the trimmed one.

After reset release the sequencer steps through start-up, band search, Acquire, trim and Track, as the datasheet's Start-up and calibration section describes.

The trim needs two lags because the divided edge that the TDC measures left the DCO a prescaler delay earlier, so a kick reaches the next sample for less than half a cycle and one lag alone reads G low by 2 t_d / T_ref (4 to 17 % across the corners). With h0 and h1 the correlations at lags one and two, G = h1 / d + (KP' + KI') (h0 / d)^2, where KP' and KI' are the loop's gains during the trim. The trim takes -66 on the divider-first side as the line's last step (-34), so a kick that reaches the line's end clips and reads G low, and it holds the phase 1 LSB toward the reference-first side, which keeps that clipping rare. Every other state takes -66 as it is, so that the loop pulls in from either side as hard as from a whole line. The trimmed KP (KP G = 0.215, KI = KP / 32) is the gain in lock, and the integrator keeps 16 fraction bits, so a quarter-LSB error still integrates.

The filter rounds its sum down to the fine code, and a first-order sigma-delta of the sum's top eight fraction bits adds its carry to the code on the same falling edge. In lock the code therefore alternates between two neighbouring codes and averages to the sum, and the frequency moves continuously along the DAC's own step. A load of the code (search, test mode) clears the sigma-delta, and it never carries past 127.

When the fine code leaves 24 to 103 in Acquire or Track, aux moves one unit toward the centre and the integrator 16 codes the other way on the same edge. aux is set to 8 at the start of each search, stays within 0 to 15, and is kept in standby. The first divider cycle after a restart divides by 10 in both prescaler cycles, which brings the first divided edge about one DCO cycle nearer the reference at N = 21 and two at N = 22.

Where the DCO's G is far above the band table's, Acquire's error keeps swinging across zero at large values: at the sixth reversal of sign between errors of 9 or more, Acquire halves its gain and the trim its first kick. The trim's first period also gives a lag-1 correlation; where it lies outside half to twice what the table's G predicts, the kick and KP are rescaled from it and the trim runs again. Acquire restarts the divider, keeping the codes, when the phase error outgrows what the codes can pull back: the divided edge more than half a cycle late twice in a row, or a full-scale error that holds the fine code at a rail for four cycles. A short search after a wake or a ratio change moves its window of eight bands once when its first count shows the window to be wrong.

The search fails when the count is above or below 8N in every band. Acquire fails after 150 cycles or 16 cycles with the fine code at 0 or 127, and reruns the search. In Track, 8 cycles of full-scale e (+66 or -66) or 64 cycles at a fine rail are a loss of lock, which clears the calibration-valid flag and reruns the search. Two reruns without lock, or a trim whose correlation is negative or gives G outside 0.05 to 1.5, raise cal_fail. A ratio write reruns the search in any state and clears a failure.

In standby the DCO and the corrector are off, the prescaler and TDC are held in div_rst, the sequencer is frozen, and band, aux, fine code, integrator, gains and the calibration-valid flag are kept. On wake-up the logic waits 12 reference cycles for the DCO, then releases div_rst on a ckr edge. With the flag set the loop goes through Acquire to Track, and with the flag clear (a ratio written in standby, or standby entered before the first trim ended) it starts at the band search.

In test mode the sequencer is held in Track with the manual band, fine code, aux and gains, the dither runs as in normal operation, and the divider is released on the third rising reference edge after reset. The loop bench uses it to start the transistor loop near lock.

`rtl/vettra_band_table.sv`, the Acquire gains by band, is written by `scripts/band_table.py`. `scripts/trim_study.py` is the difference-equation study that chose the trim sequence's start state.

### Registers

The register map is in the datasheet.

### Co-simulation

`rtl/vettra_cosim.sv` wraps the logic for ngspice's d_cosim with one input vector and two output vectors, because ngspice's Verilator interface reads bit 31 and above of a port wrongly. The register bus is tied off and the reset values come from integer parameters (Ratio, TestMode, BandPreset, FinePreset, IntPreset, AuxPreset, KpMant, KpExp, KiShift), which `scripts/build_cosim.sh` passes as -G overrides.

| Vector | Bits, most significant first |
|---|---|
| in_i[20:0] | rst_n, ckr, ckp, lead, pend, therm[15:0] |
| codes_o[15:0] | band[4:0], fine[6:0], aux[3:0] |
| status_o[20:0] | mc, div_d, div_rst, dco_en, dco_boost, dcc_en, lock, cal_fail, state[2:0], dith[1:0], e[7:0] |

## Model and loop benches

Both benches are `benches/pll.py`. The model bench (`pll.py model`) first measures, at its own corner, every figure that the model needs: the TDC's tau, its bin edges near the arbiter and over the lock region from 24 offsets, with the brackets of the edges within about 1.5 tau of the lock point split into quarters by 12 more, its four dither delays, the DCO's band map at fine 64, the fine bits' weights, the aux unit, its lag and settling after steps, its wake-up and cold start, the prescaler's delay and top frequency, and the noise estimate described below. None is typed in. `model/` holds the model, which runs the unchanged RTL in Icarus with the DCO, prescaler, swallow counter and TDC as real-number modules. It then runs lock from reset at N = 20, 21 and 22 with the target moved across a band step and two seeds of starting phase, relock from N = 20 to 22, and a wake from standby, with noise off (TDC and fine-code quantization only), and prints the worst of each. The linear loop's bandwidth and phase margin from the trimmed KP and the model's true G are printed for information only.

Last come four runs at N = 22 with noise on, which share every seed and differ only in the tones. Each locks from reset, then records the output's time error at every second rising DCO edge for 5,500 reference cycles (110 us) and puts six tones (1.2 to 6.0 MHz) on the reference edges for 12,000 cycles, of 0.25 tau each in the first pair and 0.125 tau in the second, with opposite signs within a pair. `jitter_ps` is the time error's spectrum integrated from 10 kHz to 25 MHz. `bandwidth_mhz` is the -3 dB point of the linear loop whose G best fits the tones' transfer (half the first pair's difference), with KP and KI as the logic set them, `bandwidth_half_mhz` the same from the second pair, and `bandwidth_halving_pct` the change between them. Both sizes are measured over the same cycles, because the loop's bandwidth wanders with the DCO's low-frequency noise by several percent between windows that follow each other. `phase_margin_deg` is that fitted loop's margin. The run writes `noise.json` for the budget.

### Noise estimate

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. Every figure of it is labelled so.

| Source | How it is found | Where the model adds it |
|---|---|---|
| DCO devices, thermal and flicker | 20 kicks of 1.5 fC into a ring node in one transient give the impulse sensitivity function. `.noise` with the ring held at 12 points of its cycle gives each device's noise current, weighted by the function's value there (white) or its mean (flicker). The tail, DAC and bias mirrors move the frequency through the DAC's measured Hz per amp. The result is a spectrum of frequency noise by source from 10 kHz to 100 MHz, three points a decade | White frequency noise plus first- and second-order sources at ten corners from 1 kHz to 30 MHz, each from its own seed, whose levels a nonnegative least-squares fit sets so that they follow the spectrum from 10 kHz to 25 MHz within 0.5 dB (row dco_noise_generator). The second-order sources follow the mirrors' flicker behind their gate filters |
| Reference buffer, TDC start and stop paths, retime flip-flop, prescaler output | `.noise` of each stage held at its switching threshold, integrated to ten times its pole, over the slew of a transient with its real load. The Schmitt stage is held with its feedback cut, so that figure is an estimate of an estimate | White jitter on the reference edge (buffer and start path) and on the divider edge (prescaler, retime and stop path) |
| TDC and fine-code quantization | Inherent in the model (the fine code's sigma-delta is the logic's own) | |

`benches/dco_noise.py` and `benches/edge_noise.py` hold these measurements, and the dco and tdc benches print their parts at each corner. `make budget` (`scripts/noise_budget.py`) starts a model bench run at tt, carries each source through the loop's transfer functions with the gains that the run chose (the DCO's as the estimated spectrum of each of its sources, joined by straight lines in log frequency and log level), prints the jitter by source and draws `doc/phase_noise.png`.

The loop bench (`pll.py loop`, N from `VETTRA_N`, default 22) picks the band and fine code nearest N times 50 MHz from two short runs that wake the DCO from standby, measures the local fine gain, tau and the TDC's bins, and builds the logic in test mode with those presets, aux 8 and KP for KP G = 0.215 with KI = KP / 32. The whole transistor deck starts from standby with reset held for 8 reference cycles, and the reference edge is then placed so that the first divided edge comes 8 TDC LSB after the lock point, on the reference-first side, where the line is linear for 16 LSB. It runs for 1.38 us, 21 cycles past the lock flag. A model run starts from the same codes, gains and first phase error, with the model's map scaled to the ring frequency measured in the deck. The bench prints `locked` (the lock flag set and abs(e) <= 3 half LSBs at each of the last 20 reference cycles), `power_mw` (supply power over the last 0.5 us) and `model_error_pct`, the largest difference between the two runs' phase error in time, as a share of the step. The transistor run's phase error is each reference edge's nearest rising ckp edge in the waveform, and the model's comes from its own edge times, both taken from the lock point, cycle by cycle from the step until the later run stays near the lock point. The codes e of both runs are printed too.

The loop deck runs with KLU and no device bypass at a 20 ps step, the same as the block runs, because bypass moved the ring by about 600 ppm. It loads ck_tx with the measured capacitance of the 16 serializer clock pins and 100 fF of wire. The flip-flops themselves would cost a third of every time step, and the duty bench keeps them.

## Prescaler layout

![Prescaler layout](doc/prescaler_layout.png)

The prescaler is drawn by `layout/vettra_prescaler.tcl`, a Magic script that places the PDK's devices with Magic's generators and draws every wire itself. The six current-mode latches stand in two facing rows (s1, m1, s3 above and m2, s2, m3 below, mirrored) around a shared gate channel that carries the clock pair in its middle between two vss shields, so ckv_p and ckv_n have the same length and neighbours. Each latch is drawn by one procedure and is symmetric about its tail. The bias mirror follows m3, the CML-to-CMOS converter follows s3, and the modulus select, divide-by-two and output stages are facing nfet and pfet rows above the latches. Source and drain straps rise to metal3 tracks over their own row, gate straps fall to the channel, and metal4 links join the tracks of a net. The script stops before it writes the GDS if two nets share a track, two straps come too close, or a net's tracks are not all linked.

The block is 75.78 by 51.78 um (3,924 um2 by the LVS check). Its extraction (capacitance only) puts 7 to 12 fF of wire on each latch output and 16.5 fF on each clock input. On the extraction the prescaler divides rightly by 10 and 11 from 0.30 GHz (where the bench stops searching) up to 3.82, 3.22 and 4.43 GHz at tt, ss and ff. The schematic with 10 fF estimated on each node reached 4.11, 3.38 and 4.32 GHz. `scripts/plot_layout.py` draws the plot above from the GDS with KLayout's Python module (`$PYTHON_EXE scripts/plot_layout.py`).

## Documents

- `doc/datasheet.md`: the user guide and every figure with its run.
- `doc/sweeps.md`: the band maps, relock over every change of N and the crossings, generated by `make sweeps`.
- `doc/design_review.rst`: the faults found in the plan, with fixes and the tests that cover them.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/corners.md`: each block's shortest bench at the crossings of the specification's ranges.
