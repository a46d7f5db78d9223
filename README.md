# Vettra

Vettra is an all-digital PLL with a duty-cycle corrector on SKY130. It makes the 1.00, 1.05 or 1.10 GHz transmit clock of a 2.0 to 2.2 Gb/s half-rate serializer from a 50 MHz reference, at 1.8 V within 5 % and from -40 to 125 C. Because the serializer fires on both clock edges, the corrector ships inside the IP.

A three-stage differential ring DCO on nfet_01v8_lvt is tuned by a 5-bit MIM capacitor bank and a 7-bit current DAC. A pulse-swallow counter around a differential 10/11 prescaler of current-mode latches divides it by N = 20, 21 or 22. A 16-stage TDC compares the divided edge with the reference, and SystemVerilog logic closes the loop with a proportional-integral filter. The corrector sits between the DCO and the output buffer and servos the duty cycle seen at the serializer's clock pins.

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

Every figure below is from `signoff run signoff/vettra.toml` on this version, on the schematic (no block is drawn yet), at the corner named: tt is 1.80 V and 27 C, ss is 1.71 V and 125 C with high R and C, ff is 1.89 V and -40 C with low R and C. Mismatch figures are 10 fixed-seed samples at tt.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest DCO frequency (GHz) | at most 0.95 | 0.632 | 0.468 | 0.831 | dco |
| Highest DCO frequency (GHz) | at least 1.16 | 1.589 | 1.238 | 1.972 | dco |
| Least band overlap (% of step) | at least 20 | 146 | 73 | 199 | dco |
| Fine gain at band 16 (MHz per LSB) | | 0.78 | 0.43 | 1.27 | dco |
| Prescaler range, both /10 and /11 (GHz) | 0.7 to 1.4 | 0.30 to 3.92 | 0.30 to 3.30 | 0.30 to 4.65 | prescaler |
| Prescaler range in mismatch (GHz) | 0.7 to 1.4 | 0.30 to at least 3.07 | | | prescaler |
| Input cycles over two ckp cycles, mc toggled every cycle | 21 | 21 | 21 | 21 | prescaler |
| TDC stage delay tau (ps) | | 32.9 | | | tdc |
| Widest TDC bin at zero (tau) | at most 1.2 | 0.73 | | | tdc |
| Codes at +0.3 and -0.3 tau | opposite, non-zero | +1, -1 | | | tdc |
| Duty cycle after correction (%) | 48 to 52 | 50.31 | 49.75 | 50.60 | duty |
| Duty cycle after correction in mismatch (%) | 48 to 52 | 49.70 to 50.75 | | | duty |
| Duty cycle with the corrector off (%) | reported | 50.25 | 56.48 | 44.33 | duty |
| Transistor loop locked | 1 | 1 | 1 | 0 (no divider edge) | loop |
| Power in lock at 1.10 GHz (mW) | at most 22 | 6.25 | 5.35 | | loop |

The duty figures are the worse of 1.00 and 1.10 GHz at each corner. The mismatch samples measure near 1.10 GHz only. The prescaler's low end is where its bench stops searching, not where it fails. The loop figures come from the whole transistor deck with the logic co-simulated (loop bench).

At tt the loop bench preset band 9 and fine code 61, where the ring runs at 1.09988 GHz in the whole deck (K = 0.657 MHz per LSB, tau = 32.8 ps, G = 0.364, KP = 19/32). The first measured pair was 8.0 LSB apart (e = 19 in half LSBs, the TDC's own offset adding one stage), the loop settled within about 8 reference cycles, the lock flag rose at 0.81 us and held, and abs(e) stayed at 1 or 3 over the last 20 cycles. At ss (band 2, fine 90, tau = 42.9 ps) the flag rose at 0.77 us. At ff the ring runs at 0.61 GHz in the whole deck against 1.10 GHz alone, so no divider edge came and the bench failed; this is not diagnosed yet. The loop bench used 22.7 CPU-minutes at tt, of which the 1.5 us transistor run itself was about 17, with other benches running beside it.

The bandwidth, phase margin, lock and relock times, jitter, reference spur, standby relock and the model's agreement with the transistors are not measured yet, because the model is not built. The logic bench and the flow's slack and routing rows are not built yet either. Each such item stands in `signoff/pending` with its reason, so the sign-off verdict is `SIGNOFF OPEN`, not a pass.

![DCO band map at tt](doc/dco_tuning.png)

![Lock from an 8 LSB step at tt](doc/lock_transient.png)

The two plots are drawn by `scripts/plot_results.py` from a dco bench run and a loop bench run at tt on this version's schematic.

## Sign-off

The project needs `signoff`, the sign-off command installed on its machines (`signoff help` is its manual). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which gives the reason for each item.

Set up and run it from the project's root:

```
make cosim
signoff run signoff/vettra.toml
```

The first command builds the co-simulation library of the logic from source with Verilator. The second runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/vettra.limits.toml`, which is a locked copy and is never edited.

## Commands

| Command | What it does |
|---|---|
| `make loop CORNER=tt N=22` | Runs the whole loop on transistors in ngspice, with the logic co-simulated through d_cosim and Verilator, started near lock with a phase step of 8 TDC LSB. Prints the loop bench's figures. CORNER is tt, ss or ff and N is 20, 21 or 22. It exits 1 while the loop's model_agreement row can't be measured, because the model is not built yet. |
| `make test` | Runs the unit tests of the measurement code, the logic's Icarus testbench, then `signoff run signoff/vettra.toml`. |
| `make cosim` | Builds `build/cosim/vettra_cosim.so`. |
| `benches/behavioural/run_loop.sh` | Runs the loop with behavioural DCO, prescaler, TDC and reference buffer around the real logic. |
| `make model`, `make budget`, `make prescaler-gds`, `make sweeps` | Not built yet. Each stops with a message. |

You need ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with numpy and pytest, and the sky130A PDK under `PDK_ROOT`. `.ci/run` installs what the packages can give and runs `make test`.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, on the PDK's devices, with junction areas and estimated wire loads. `spice/vettra_top.spice` connects them with the co-simulated logic and is not a listed cell.

| Block | Ports after vdd vss | Function |
|---|---|---|
| vettra_bias | pd nbias pbias | Constant-gm reference with a start-up that leaves the zero-current state within 0.1 us, 20 uA |
| vettra_refbuf | ref_in ckr | Schmitt input and inverter |
| vettra_dco | en boost nbias band0..band4 fine0..fine6 aux0..aux3 ckv_p ckv_n | Three-stage differential ring, 5-bit band bank, 7-bit fine and 4-bit auxiliary steering DACs (one aux unit is 16 fine LSBs), filtered mirror gates shorted while boost is high |
| vettra_prescaler | en rst nbias ckv_p ckv_n mc ckp | Divide-by-5/6 core of current-mode latches, then divide-by-2 (mc = 1 selects 11) |
| vettra_tdc | rst ckr ckp div_d ckd therm0..therm15 lead pend | Retime flip-flop, PFD, 16-stage line sampled by kit flip-flops |
| vettra_dcc | en nbias ckv_p ckv_n ck_sense ckc | Differential-to-CMOS input, current-starved pair, RC duty detector and error amplifier |
| vettra_outbuf | ckc ck_tx | Tapered inverters into 16 dfxtp_1 clock pins and 100 fF |

The prescaler samples mc on the input edge that raises ckp, so a value set after a rising edge of ckp sets the length of the output period that starts one ckp cycle later. mc may change from 0 to 4 ns after the rising edge of ckp.

## Logic

The logic in `rtl/` runs in two clock domains, ckr (50 MHz) and ckp. The TDC decode forms e = s (2m + 1) in half LSBs, with s = +1 when the reference came first, and full scale (33) with the sign of lead while an edge is still awaited. The sequencer, the PI filter and the lock detectors act on the falling edge of ckr, the registers and div_rst on the rising edge, and the search counter on ckp. The swallow counter divides by 11 for S of every two prescaler cycles, so N = 20 + S.

After reset release the sequencer steps through these states, shown in state[2:0]:

| State | Code | What it does | Reference cycles |
|---|---|---|---|
| Start-up | 0 | Fine 64 and aux 8, dco_boost high for the first 40 cycles so the DCO's mirror filters start fast | 51 (12 on a wake from standby) |
| Band search | 1 | Holds the prescaler at /10 and counts ckp over 80 cycles against 8N after 2 cycles of settling, five binary steps, and takes the nearer of the two bands that bracket 8N. After a ratio change it searches 8 bands around the band predicted from the old band and N_old / N_new in three steps | about 426 (about 256 after a ratio change) |
| Acquire | 2 | Restarts the divider and TDC on a ckr edge, takes KP from the band table with KI = KP / 8, recentres aux, and ends after 8 cycles with abs(e) <= 3 | at most 152 |
| Trim | 3 | Holds the phase 8 LSB off zero, adds kicks of plus or minus d from a 63-cycle m-sequence to the fine code, correlates each kick with e one and two cycles later over three periods, and sets KP = M 2^-E for KP G = 0.215, KI = KP / 32 | 227 |
| Track | 4 | Recentres aux, and locks after 32 cycles with abs(e) <= 3, which enables the corrector. w, the weight of the e = +1 and -1 codes, is then measured in lock by small kicks | about 33 to lock |
| Failed | 5 | cal_fail is raised, the nearest codes are held and lock is never reported | |

The trim needs two lags because the divided edge that the TDC measures left the DCO a prescaler delay earlier, so a kick reaches the next sample for less than half a cycle and one lag alone reads G low by 2 t_d / T_ref (4 to 17 % across the corners). With h0 and h1 the correlations at lags one and two, G = h1 / d + (KP' + KI') (h0 / d)^2, where KP' and KI' are the loop's gains during the trim. The phase is held 8 LSB off zero while the kicks run, because the TDC's bins next to zero are narrower than tau.

When the fine code leaves 24 to 103 in Acquire or Track, aux moves one unit toward the centre and the integrator 16 codes the other way on the same edge. aux is set to 8 at the start of each search, stays within 0 to 15, and is kept in standby. The first divider cycle after a restart divides by 10 in both prescaler cycles, which brings the first divided edge about one DCO cycle nearer the reference at N = 21 and two at N = 22.

The search fails when the count is above or below 8N in every band. Acquire fails after 150 cycles or 16 cycles with the fine code at 0 or 127, and reruns the search. In Track, 8 cycles of full-scale e or 64 cycles at a fine rail are a loss of lock, which clears the calibration-valid flag and reruns the search. Two reruns without lock, or a trim whose correlation is negative or gives G outside 0.05 to 1.5, raise cal_fail. A ratio write reruns the search in any state and clears a failure.

In standby the DCO and the corrector are off, the prescaler and TDC are held in div_rst, the sequencer is frozen, and band, aux, fine code, integrator, gains and the calibration-valid flag are kept. On wake-up the logic waits 12 reference cycles for the DCO, then releases div_rst on a ckr edge. With the flag set the loop goes through Acquire to Track, and with the flag clear (a ratio written in standby, or standby entered before the first trim ended) it starts at the band search.

In test mode the sequencer is held in Track with the manual band, fine code, aux and gains and w = 1, and the divider is released on the third rising reference edge after reset. The loop bench uses it to start the transistor loop near lock.

`rtl/vettra_band_table.sv`, the Acquire gains by band, is written by `scripts/band_table.py`. `scripts/trim_study.py` is the difference-equation study that chose the trim sequence's start state.

### Registers

The register bus is 8 bits wide, synchronous to ckr and written on its rising edge.

| Address | Field | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | S | [1:0] | Ratio | N = 20 + S. 3 is stored as 2. A change reruns the search and clears the calibration-valid flag |
| 0x0 | standby | [2] | 0 | DCO and corrector off, divider and TDC held, sequencer frozen |
| 0x0 | test | [3] | TestMode | Track with the manual codes and gains, w = 1 |
| 0x0 | DCC force | [4] | 0 | Corrector on without lock, except in standby |
| 0x1 | band | [4:0] | BandPreset | Manual band (test mode) |
| 0x2 | fine | [6:0] | FinePreset | Manual fine code. A write in test mode loads the code and the integrator |
| 0x3 | aux | [3:0] | AuxPreset | Manual aux code (test mode) |
| 0x4 | M, E | [4:0], [7:5] | KpMant, KpExp | Manual KP = M 2^-E. E = 0 is stored as 1 |
| 0x5 | KI shift | [2:0] | KiShift | Manual KI = KP 2^-shift |
| 0x6, 0x7 | search count | [7:0], [0] | 0 | Last search count, bit 8 in 0x7 (read only) |
| 0x8 | status | [2:0], [3], [4], [5], [7:6] | 0 | State, lock, cal_fail, calibration valid, failure cause (1 search, 2 two reruns without lock, 3 trim) |
| 0x9, 0xA, 0xB | band, fine, aux | [4:0], [6:0], [3:0] | | Codes in use (read only) |
| 0xC, 0xD | G | [7:0], [4:0] | 0 | G from the trim's two lags, 13 bits with 12 fractional (read only) |
| 0xE | KP | [4:0] M, [7:5] E | | KP in use (read only) |
| 0xF | w | [6:0] | 64 | w in use, 6 fractional bits (read only) |

### Co-simulation

`rtl/vettra_cosim.sv` wraps the logic for ngspice's d_cosim with one input vector and two output vectors, because ngspice's Verilator interface reads bit 31 and above of a port wrongly. The register bus is tied off and the reset values come from integer parameters (Ratio, TestMode, BandPreset, FinePreset, IntPreset, AuxPreset, KpMant, KpExp, KiShift), which `scripts/build_cosim.sh` passes as -G overrides.

| Vector | Bits, most significant first |
|---|---|
| in_i[20:0] | rst_n, ckr, ckp, lead, pend, therm[15:0] |
| codes_o[15:0] | band[4:0], fine[6:0], aux[3:0] |
| status_o[17:0] | mc, div_d, div_rst, dco_en, dco_boost, dcc_en, lock, cal_fail, state[2:0], e[6:0] |

## Loop bench

The loop bench (`benches/loop.py`) finds, at its own corner, the band and fine code nearest N times 50 MHz from short DCO runs, tau from a short TDC run, and the serializer's clock-pin capacitance from one edge into 16 dfxtp_1. It sets KP so that KP G is nearest 0.215, with G = K T_ref / (f tau), and builds the logic with those presets. A short run of the whole deck finds the first divider edge, and the reference edges from then on are moved so that the first measured pair is 8 TDC LSB apart with the reference leading. The deck then runs for 1.5 us. It prints `locked` (1 when the lock flag is set and abs(e) <= 3 at each of the last 20 reference cycles) and `power_mw` (supply power over the last 0.5 us).

The loop deck loads ck_tx with the measured capacitance of the 16 clock pins and 100 fF of wire. The flip-flops themselves would cost a third of every time step, and the duty bench keeps them.

## Documents

- `doc/design_review.rst`: the faults found in the plan, with fixes and the tests that cover them.
- `doc/failures.md`: design failures met, with cause and fix.
