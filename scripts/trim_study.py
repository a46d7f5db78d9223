#!/usr/bin/env python3
"""Gain trim study of the loop logic"""

import argparse
import sys

import numpy as np

SETTLE_CYCLES = 20
PERIOD_CYCLES = 189
KICK_CYCLES = SETTLE_CYCLES + PERIOD_CYCLES + 1
ARITHMETIC_CYCLES = 16
TRACK_CYCLES = 300
ACQUIRE_KPG = 0.45
ACQUIRE_KI_SHIFT = 3
TRACK_KI_SHIFT = 5
KICK_LSB = 1.25
TRIM_OFFSET = 16

# The first TDC bin edges from zero (tau), lead side then lag side, as the model
# bench's TDC sweep measured them. Further edges follow one tau apart.
TDC_EDGES = {
    "ideal": ((1.0, 2.0), (1.0, 2.0)),
    "tt": ((0.892, 1.487), (0.298, 1.298)),
    "ss": ((0.892, 1.892), (0.595, 1.595)),
    "ff": ((0.595, 1.595), (0.297, 1.787)),
}

# 0.215 x 256 x 4096 x 36, so that KP x 256 = KP_SCALE d^2 / numerator
KP_SCALE = 8115978


def lfsr_bits(state, count):
    """Output bits of the logic's LFSR, taps 6 and 5, most significant bit out."""
    bits = []
    for _ in range(count):
        bits.append((state >> 5) & 1)
        state = ((state << 1) | (((state >> 5) ^ (state >> 4)) & 1)) & 63
    return bits


def quantize(theta, edges=TDC_EDGES["ideal"]):
    first, second = edges[0] if theta >= 0 else edges[1]
    size = abs(theta)
    if size < first:
        stages = 0
    elif size < second:
        stages = 1
    else:
        stages = min(16, 2 + int(size - second))
    magnitude = 33 if stages >= 16 else 2 * stages + 1
    return magnitude if theta >= 0 else -magnitude


def nearest_gain(kp_256):
    """M and E of KP = M 2^-E from KP with 8 fractional bits, rounded as the logic does."""
    for exp in range(7, 0, -1):
        rounded = (kp_256 + (1 << (7 - exp))) >> (8 - exp)
        if rounded <= 31:
            return max(rounded, 16), exp
    return 31, 1


def table_gain(wanted):
    """M and E nearest a wanted KP, as the band table chooses them."""
    choices = [(abs(m * 2.0 ** -e - wanted), m, e) for m in range(16, 32) for e in range(1, 8)]
    _, mant, exp = min(choices)
    return mant, exp


class Loop:
    """The divider phase theta (TDC LSB, positive when the reference leads) over one reference cycle.

    A new code is applied half a cycle after the sample that sets it. The DCO
    edge that makes the divided edge comes delay T before the edge that the TDC
    sees (prescaler, retime and the DCO's lag), so the new code drives the phase
    for 1/2 - delay of the cycle and the old one for 1/2 + delay. G is the phase
    that one fine LSB moves in a whole cycle. The filter is the logic's, with
    its floor on the code and the integrator clamped to the code range."""

    def __init__(self, gain, delay, target, theta, integrator, rng, noise, edges=TDC_EDGES["ideal"]):
        self.edges = edges
        self.gain = gain
        self.delay = delay
        self.target = target
        self.theta = theta
        self.integrator = integrator
        self.code = int(np.clip(np.floor(integrator), 0, 127))
        self.rng = rng
        self.noise = noise

    def step(self, kp, ki, kick=0, offset=0):
        """One falling edge: sample, update the filter, apply the code.

        The filter takes the error less offset (half LSB), which holds the
        phase offset / 2 LSB from zero."""
        error = quantize(self.theta + self.rng.normal(0, self.noise), self.edges) - offset
        self.integrator = min(max(self.integrator + ki * error / 2, 0.0), 127.99998)
        code = int(np.clip(np.floor(self.integrator + kp * error / 2), 0, 127))
        code = int(np.clip(code + kick, 0, 127))
        self.theta -= self.gain * ((0.5 + self.delay) * (self.code - self.target)
                                   + (0.5 - self.delay) * (code - self.target))
        self.code = code
        return error


def trim(loop, kp, ki, kick, state, invert, offset):
    """Kicks from the m-sequence and the lag-1 and lag-2 correlations, as the logic forms them."""
    signs = [(1 if bit ^ invert else -1) for bit in lfsr_bits(state, KICK_CYCLES)]
    errors = []
    for cycle in range(KICK_CYCLES + 1):
        errors.append(loop.step(kp, ki, signs[cycle] * kick if cycle < KICK_CYCLES else 0, offset))
    lag1 = sum(signs[c - 1] * errors[c] for c in range(SETTLE_CYCLES + 1, SETTLE_CYCLES + PERIOD_CYCLES + 1))
    lag2 = sum(signs[c - 2] * errors[c] for c in range(SETTLE_CYCLES + 2, SETTLE_CYCLES + PERIOD_CYCLES + 2))
    return lag1, lag2


def estimate(lag1, lag2, kick, mant, exp, shift=ACQUIRE_KI_SHIFT):
    """The logic's integer arithmetic: lag-1 G, two-tap G (both x 4096) and the trimmed M, E.

    G = h1 / d + (KP + KI) (h0 / d)^2 with h0 and h1 the taps in LSB,
    -C / 384 over three periods. Returns None where the logic fails the trim."""
    magnitude = -lag1
    if magnitude <= 0 or magnitude >= 384 * kick:
        return None
    numerator = 384 * kick * -lag2 + ((mant * ((1 << shift) + 1) * magnitude * magnitude) >> (exp + shift))
    divisor = 36 * kick * kick
    if numerator <= 0 or 5 * numerator < 1024 * divisor or numerator > 6144 * divisor:
        return None
    gain_lag1 = (magnitude << 6) // (3 * kick)
    gain = numerator // divisor
    kp_mant, kp_exp = nearest_gain((KP_SCALE * kick * kick) // numerator)
    return gain_lag1, gain, kp_mant, kp_exp


def run_case(gain, delay, ratio, fraction, theta, offset, seed, noise, state, invert,
             edges=TDC_EDGES["ideal"], hold=TRIM_OFFSET, kick_lsb=KICK_LSB):
    """One trim after Acquire, then Track: (lag-1 G, trimmed G, Track lock cycles) or None."""
    rng = np.random.default_rng(seed)
    coarse = gain / ratio
    kick = min(63, max(1, round(2 * kick_lsb / coarse)))
    mant, exp = table_gain(ACQUIRE_KPG / coarse)
    kp = mant * 2.0 ** -exp
    ki = kp / 2 ** ACQUIRE_KI_SHIFT
    target = 64 + fraction
    loop = Loop(gain, delay, target, theta, target + offset, rng, noise, edges)
    loop.step(kp, ki)
    found = estimate(*trim(loop, kp, ki, kick, state, invert, hold), kick, mant, exp)
    if found is None:
        return None
    gain_lag1, trimmed, kp_mant, kp_exp = found
    for _ in range(ARITHMETIC_CYCLES):
        loop.step(kp, ki)
    kp = kp_mant * 2.0 ** -kp_exp
    near = 0
    lock = TRACK_CYCLES
    for cycle in range(TRACK_CYCLES):
        near = near + 1 if abs(loop.step(kp, kp / 2 ** TRACK_KI_SHIFT)) <= 3 else 0
        if near == 32:
            lock = cycle + 1
            break
    return gain_lag1 / 4096, trimmed / 4096, lock


def cases(rng, gains, seeds):
    found = []
    for gain in gains:
        for ratio in (0.6, 1.0, 1.6):
            for _ in range(seeds):
                found.append((gain, ratio, rng.uniform(-0.5, 0.5), rng.uniform(-1.5, 1.5),
                              rng.uniform(-2, 2), int(rng.integers(1 << 30))))
    return found


def start_study(arguments):
    """Mean Track lock time for every start state and polarity of the sequence."""
    chosen = cases(np.random.default_rng(20), (0.12, 0.19, 0.26, 0.34, 0.6, 1.0), arguments.seeds)
    results = []
    for state in range(1, 64):
        for invert in (0, 1):
            times = []
            for gain, ratio, fraction, theta, offset, seed in chosen:
                found = run_case(gain, arguments.delay, ratio, fraction, theta, offset, seed, arguments.noise,
                                 state, invert, TDC_EDGES[arguments.tdc], arguments.hold)
                times.append(TRACK_CYCLES if found is None else found[2])
            results.append((float(np.mean(times)), float(np.percentile(times, 95)), max(times),
                            state, invert))
        print(f"trim_study: start state {state} done", file=sys.stderr)
    results.sort()
    chosen_state = [row for row in results if row[3:] == (arguments.state, arguments.invert)]
    print(f"Track lock cycles over {len(chosen)} cases, best and worst start states by mean, then the logic's")
    for mean, high, worst, state, invert in results[:6] + results[-2:] + chosen_state:
        print(f"state {state:2d} invert {invert}: mean {mean:.1f}, 95 % {high:.0f}, worst {worst}")


def gain_study(arguments):
    """Error of the lag-1 and the two-tap G against the true G, over G and the delay."""
    print("   G  delay   lag-1 mean   two-tap mean   two-tap rms   worst   failed   Track worst")
    for gain in (0.05, 0.12, 0.19, 0.26, 0.34, 0.6, 1.0, 1.5):
        for delay in (-0.04, 0.0, 0.04, 0.085, 0.12):
            rng = np.random.default_rng([int(gain * 1000), int(round(delay * 1000)) + 500])
            chosen = cases(rng, (gain,), arguments.seeds)
            lag1, errors, locks, failed = [], [], [], 0
            for _, ratio, fraction, theta, offset, seed in chosen:
                found = run_case(gain, delay, ratio, fraction, theta, offset, seed, arguments.noise,
                                 arguments.state, arguments.invert, TDC_EDGES[arguments.tdc], arguments.hold)
                if found is None:
                    failed += 1
                    continue
                lag1.append(found[0] / gain - 1)
                errors.append(found[1] / gain - 1)
                locks.append(found[2])
            if not errors:
                print(f"{gain:5.2f} {delay:6.3f}   every trim failed")
                continue
            errors = np.array(errors)
            print(f"{gain:5.2f} {delay:6.3f}   {100 * np.mean(lag1):9.2f} %   {100 * np.mean(errors):10.2f} %"
                  f"   {100 * np.sqrt(np.mean(errors ** 2)):9.2f} %   {100 * np.max(np.abs(errors)):5.2f} %"
                  f"   {failed:6d}   {max(locks):11d}")
        print(f"trim_study: G {gain} done", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("study", choices=("start", "gain"))
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--noise", type=float, default=0.2, help="TDC noise, LSB rms")
    parser.add_argument("--delay", type=float, default=0.06,
                        help="delay of the divided edge, reference periods")
    parser.add_argument("--state", type=int, default=10, help="the logic's start state")
    parser.add_argument("--invert", type=int, default=0, choices=(0, 1))
    parser.add_argument("--tdc", default="ideal", choices=sorted(TDC_EDGES), help="TDC bin edges near zero")
    parser.add_argument("--hold", type=int, default=TRIM_OFFSET, help="error offset in the trim, half LSB")
    arguments = parser.parse_args()
    if arguments.study == "start":
        start_study(arguments)
    else:
        gain_study(arguments)


if __name__ == "__main__":
    main()
