#!/usr/bin/env python3
"""Choice of the trim's m-sequence start state and polarity

A difference-equation model of the loop runs the trim as the logic does it and
then Track, for every start state and polarity of the 6-bit LFSR, over G from
0.05 to 1.5, coarse-table errors of G from 0.6 to 1.6 and seeded TDC noise. It
prints the start states whose mean Track lock time is shortest.

The model: the divider phase theta (TDC LSB, positive when the reference leads)
moves by -G times the mean fine code offset over each reference cycle, the code
changing half a cycle after the sample. The TDC is the mid-rise code in half
LSB, full scale beyond 16 LSB. The filter and its integer code are the RTL's.
"""

import argparse
import sys

import numpy as np

TRIM_KICKS = 209
ARITHMETIC = 16
TRACK_CYCLES = 300
ACQUIRE_KPG = 0.45
KICK_LSB = 2.0


def lfsr_bits(state, count):
    """Output bits of the logic's LFSR, taps 6 and 5, most significant bit out."""
    bits = []
    for _ in range(count):
        bits.append((state >> 5) & 1)
        state = ((state << 1) | (((state >> 5) ^ (state >> 4)) & 1)) & 63
    return bits


def quantize(theta):
    stages = min(int(abs(theta)), 16)
    magnitude = 33 if stages >= 16 else 2 * stages + 1
    return magnitude if theta >= 0 else -magnitude


class Loop:
    def __init__(self, gain, target, theta, integrator, rng, noise):
        self.gain = gain
        self.target = target
        self.theta = theta
        self.integrator = integrator
        self.code = int(np.clip(np.floor(integrator), 0, 127))
        self.rng = rng
        self.noise = noise

    def step(self, kp, ki, kick=0):
        """One falling edge: sample, update the filter, apply the code."""
        error = quantize(self.theta + self.rng.normal(0, self.noise))
        self.integrator = min(max(self.integrator + ki * error / 2, 0.0), 127.99998)
        code = int(np.clip(np.floor(self.integrator + kp * error / 2), 0, 127))
        code = int(np.clip(code + kick, 0, 127))
        self.theta -= self.gain * (0.5 * (self.code - self.target) + 0.5 * (code - self.target))
        self.code = code
        return error


def track_lock(state, invert, gain, ratio, fraction, theta, offset, seed, noise):
    """Cycles from the first Track sample to lock, after a trim from this start state."""
    rng = np.random.default_rng(seed)
    coarse = gain / ratio
    kick = min(63, max(1, round(2 * KICK_LSB / coarse)))
    kp = ACQUIRE_KPG / coarse
    target = 64 + fraction
    loop = Loop(gain, target, theta, target + offset, rng, noise)
    signs = [(1 if bit ^ invert else -1) for bit in lfsr_bits(state, TRIM_KICKS)]
    loop.step(kp, kp / 8)
    for sign in signs:
        loop.step(kp, kp / 8, sign * kick)
    for _ in range(ARITHMETIC):
        loop.step(kp, kp / 8)
    kp = 0.215 / gain
    near = 0
    for cycle in range(TRACK_CYCLES):
        near = near + 1 if abs(loop.step(kp, kp / 32)) <= 3 else 0
        if near == 32:
            return cycle + 1
    return TRACK_CYCLES


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--noise", type=float, default=0.2, help="TDC noise, LSB rms")
    arguments = parser.parse_args()
    rng = np.random.default_rng(20)
    cases = []
    for gain in (0.05, 0.12, 0.38, 0.93, 1.5):
        for ratio in (0.6, 1.0, 1.6):
            for _ in range(arguments.seeds):
                cases.append((gain, ratio, rng.uniform(-0.5, 0.5), rng.uniform(-1.5, 1.5),
                              rng.uniform(-2, 2), int(rng.integers(1 << 30))))
    results = []
    for state in range(1, 64):
        for invert in (0, 1):
            times = [track_lock(state, invert, *case, arguments.noise) for case in cases]
            results.append((float(np.mean(times)), float(np.percentile(times, 95)), max(times), state, invert))
        print(f"trim_study: start state {state} done", file=sys.stderr)
    results.sort()
    print(f"Track lock cycles over {len(cases)} cases, best and worst start states by mean")
    for mean, high, worst, state, invert in results[:6] + results[-2:]:
        print(f"state {state:2d} invert {invert}: mean {mean:.1f}, 95 % {high:.0f}, worst {worst}")


if __name__ == "__main__":
    main()
