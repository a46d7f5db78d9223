# Corners and crossings

Sign-off runs every bench at three corners: tt (1.80 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). The specification's ranges also allow the crossings of those extremes, so each block's shortest bench was run once at four more points, outside CI, on this version's schematic:

| Crossing | Process | Supply | Temperature | R and C | How it was run |
|---|---|---|---|---|---|
| slow and cold | ss | 1.71 V | -40 C | high | `signoff sim signoff/vettra.toml BENCH --corner ss --at temp=-40 --samples 0` |
| fast and hot at low supply | ff | 1.71 V | 125 C | low | `signoff sim signoff/vettra.toml BENCH --corner ff --at temp=125 --at vdd=1.71 --samples 0` |
| passives high | tt | 1.80 V | 27 C | high | `signoff sim benches/crossings/crossings.toml BENCH --corner tt_rc_high --samples 0` |
| passives low | tt | 1.80 V | 27 C | low | `signoff sim benches/crossings/crossings.toml BENCH --corner tt_rc_low --samples 0` |

`benches/crossings/crossings.toml` includes the sign-off configuration and adds the two tt corners with the kit's high and low resistor and capacitor models.

## TDC and reference buffer (tdc bench)

| Figure | Limit | ss cold | ff hot, 1.71 V | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Stage delay tau (ps) | | 40.62 | 32.43 | 32.95 | 32.95 |
| Widest bin at zero (tau) | at most 1.2 | 1.064 | 0.715 | 0.728 | 0.728 |
| Codes at +0.3 and -0.3 tau | opposite, non-zero | +1, -1 | +1, -1 | +1, -1 | +1, -1 |

The TDC and the reference buffer hold no kit resistor or capacitor, so the two tt runs are identical. Every row is met.

## Prescaler (prescaler bench)

| Figure | Limit | ss cold | ff hot, 1.71 V | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Range, both /10 and /11 (GHz) | 0.7 to 1.4 | 0.30 to 3.30 | 0.30 to 4.11 | 0.30 to 3.47 | 0.30 to 4.65 |
| Output delay (ps) | | 1065 | 664 | 784 | 708 |
| Input cycles over two ckp cycles, mc toggled every cycle | 21 | 21 | 21 | 21 | 21 |

0.30 GHz is the lowest frequency that the bench tries. Every row is met.

## DCO and bias (dco bench)

| Figure | Limit | ss cold | ff hot, 1.71 V | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Lowest frequency (GHz) | at most 0.95 | see below | 1.096 (missed) | see below | 1.032 (missed) |
| Highest frequency (GHz) | at least 1.16 | see below | 1.653 | see below | 1.592 |
| Band overlap (%) | at least 20 | | 78.2 | | 63.6 |
| Fine gain at band 16 (MHz per LSB) | | | 0.513 | | 0.519 |
| Settling error one cycle after a step (LSB) | at most 0.1 | | 0.037 | | 0.025 |
| Lag (ns) | at most 0.4 | | 0.219 | | 0.211 |
| Wake-up (us) | at most 0.5 | | 0.030 | | 0.024 |
| Cold start (us) | at most 1.0 | | 0.100 | | 0.095 |
| Auxiliary unit (fine LSB) | 14.5 to 17.5 | | 15.90 | | 15.88 |

The bias starts and the ring runs at all four crossings. With low R and C the whole band map moves up by about 30 % from tt, so the lowest band is above 1.00 GHz and the DCO can't make the 1.00 GHz clock there, at tt and at ff hot. At ss cold and tt with high R and C the dco bench stopped before it printed a figure, because the ring runs at about 0.6 and 0.8 GHz in its wake-up code and the bench's measurement windows hold fewer whole cycles than it needs. This is a miss of the DCO's range, listed in `signoff/pending` as `dco_range_crossings`.

## Corrector (duty bench)

| Figure | Limit | ss cold | ff hot, 1.71 V | tt, R and C high | tt, R and C low |
|---|---|---|---|---|---|
| Duty cycle after correction (%) | 48 to 52 | not measured | not measured | 50.40 | not measured |
| Duty cycle with the corrector off (%) | reported | | | 56.19 | |

The duty bench drives the corrector from the transistor DCO at 1.00 and 1.10 GHz, so it stops where the DCO can't reach 1.00 GHz (ff hot and tt with low R and C) and where its windows hold too few cycles (ss cold). The corrector itself was not the cause in any of these runs.
