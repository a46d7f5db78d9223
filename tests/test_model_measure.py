# Model measurement tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_lib  # noqa: E402

PERIOD = 20e-9
FIRST = 5.25e-9


def record(lock, states=None, ratio=22, ppm=0.0, cal_fail=None):
    """A record whose output runs ppm off ratio x 50 MHz, with the given lock flags."""
    count = len(lock)
    time = FIRST + PERIOD * np.arange(count)
    rows = {name: np.zeros(count, dtype=int) for name in model_lib.RECORD_FIELDS}
    rows["cycle"] = np.arange(count)
    rows["time"] = time
    rows["lock"] = np.array(lock, dtype=int)
    rows["state"] = np.array(states if states is not None else [4] * count, dtype=int)
    rows["cal_fail"] = np.array(cal_fail if cal_fail is not None else [0] * count, dtype=int)
    rows["e"] = np.ones(count, dtype=int)
    rows["phase"] = ratio * 50e6 * (1 + ppm * 1e-6) * time
    rows["error_lsb"] = np.zeros(count)
    return model_lib.Record({}, rows)


def test_lock_time_is_the_last_rise():
    print("lock time: flag rises at cycle 300, falls, rises for good at cycle 500")
    flags = [0] * 300 + [1] * 50 + [0] * 150 + [1] * 200
    found = model_lib.lock_time(record(flags), 2e-9, 22)
    assert found == pytest.approx(FIRST + 500 * PERIOD - 2e-9, abs=1e-12)


def test_lock_time_from_a_later_event():
    print("lock time: flag set before the event, cleared, set again at cycle 700")
    flags = [0] * 100 + [1] * 450 + [0] * 150 + [1] * 200
    event = FIRST + 550 * PERIOD
    found = model_lib.lock_time(record(flags), event, 22)
    assert found == pytest.approx(150 * PERIOD, abs=1e-12)


@pytest.mark.parametrize("flags, extra, reason", [
    ([0] * 600, {}, "never set"),
    ([0] * 300 + [1] * 250 + [0] * 50, {}, "lost at the end"),
    ([0] * 550 + [1] * 50, {}, "set too near the end"),
    ([0] * 300 + [1] * 300, {"ppm": 150.0}, "output 150 ppm off"),
    ([0] * 300 + [1] * 300, {"ppm": -150.0}, "output 150 ppm low"),
    ([0] * 300 + [1] * 300, {"cal_fail": [0] * 200 + [1] + [0] * 399}, "cal_fail"),
])
def test_lock_failures(flags, extra, reason):
    print(f"lock time: {reason}")
    with pytest.raises(model_lib.LockFailure):
        model_lib.lock_time(record(flags, **extra), 2e-9, 22)


def test_lock_within_the_frequency_window():
    print("lock time: output 60 ppm off still counts")
    flags = [0] * 300 + [1] * 300
    assert model_lib.lock_time(record(flags, ppm=60.0), 2e-9, 22) > 0


def test_lock_needs_the_right_ratio():
    print("lock time: locked at N = 22 but judged against N = 20")
    flags = [0] * 300 + [1] * 300
    with pytest.raises(model_lib.LockFailure):
        model_lib.lock_time(record(flags), 2e-9, 20)


def test_track_cycles_after_trim():
    print("track: two entries after trim, 40 and 57 cycles to lock; an entry from acquire is ignored")
    states = [3] * 10 + [4] * 40 + [2] * 10 + [3] * 10 + [4] * 105 + [2] * 5 + [4] * 25
    flags = [0] * 50 + [1] + [0] * 76 + [1] * 48 + [0] * 30
    assert model_lib.track_cycles(record(flags, states=states)) == 57
    flags = [0] * 50 + [1] + [0] * 40 + [1] * 84 + [0] * 30
    assert model_lib.track_cycles(record(flags, states=states)) == 40


def test_track_cycles_without_trim_fails():
    print("track: no Track entry after a trim")
    with pytest.raises(model_lib.ModelError):
        model_lib.track_cycles(record([0] * 50 + [1] * 50, states=[2] * 50 + [4] * 50))


def phase_record(beta, periods=64, samples=32, ratio=22, harmonic=0.0, offset=0.0):
    step = PERIOD / samples
    times = 3e-6 + step * np.arange(periods * samples)
    cycles = ratio * 50e6 * (1 + offset) * times
    cycles += beta / (2 * math.pi) * np.sin(2 * math.pi * 50e6 * times + 0.7)
    cycles += harmonic / (2 * math.pi) * np.sin(2 * math.pi * 100e6 * times)
    return times, cycles


@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.002, -60.0), (0.2, -20.0)])
def test_spur_of_known_modulation(beta, expected):
    print(f"spur: beta {beta} rad gives {expected} dBc")
    assert model_lib.spur_dbc(*phase_record(beta)) == pytest.approx(expected, abs=0.01)


def test_spur_ignores_frequency_offset_and_harmonics():
    print("spur: 30 ppm offset and a 100 MHz tone leave the 50 MHz spur alone")
    times, cycles = phase_record(0.02, harmonic=0.05, offset=30e-6)
    assert model_lib.spur_dbc(times, cycles) == pytest.approx(-40.0, abs=0.01)


def test_spur_of_a_clean_phase_is_the_floor():
    print("spur: no modulation")
    assert model_lib.spur_dbc(*phase_record(0.0)) == -200.0


@pytest.mark.parametrize("change", [
    lambda t, c: (t[:-5], c[:-5]),                  # not a whole number of periods
    lambda t, c: (t, c[:-1]),                       # unequal lengths
    lambda t, c: (t[:8], c[:8]),                    # too short
    lambda t, c: (np.concatenate([t[:10], t[11:] + 1e-12]), np.concatenate([c[:10], c[11:]])),  # uneven grid
    lambda t, c: (t, np.where(np.arange(len(c)) == 3, np.nan, c)),  # not finite
])
def test_spur_rejects_bad_records(change):
    print("spur: a bad phase record must fail")
    with pytest.raises(model_lib.ModelError):
        model_lib.spur_dbc(*change(*phase_record(0.02)))


@pytest.mark.parametrize("kpg, bandwidth", [(0.173, 2.0e6), (0.215, 2.6e6), (0.275, 3.5e6)])
def test_linear_loop_bandwidth(kpg, bandwidth):
    print(f"linear loop: KP G = {kpg} gives about {bandwidth / 1e6} MHz")
    found, margin = model_lib.linear_loop(0.4, kpg / 0.4, kpg / 0.4 / 32)
    assert found == pytest.approx(bandwidth, rel=0.03)
    assert 65 < margin < 72


def test_linear_loop_depends_on_the_product():
    print("linear loop: halving G and doubling KP changes nothing; doubling KP G does")
    base = model_lib.linear_loop(0.4, 0.5375, 0.5375 / 32)
    same = model_lib.linear_loop(0.2, 1.075, 1.075 / 32)
    double = model_lib.linear_loop(0.4, 1.075, 1.075 / 32)
    assert same[0] == pytest.approx(base[0], rel=1e-6)
    assert double[0] > 1.7 * base[0]


def test_linear_loop_of_a_plain_integrator():
    print("linear loop: KP G = 0.05, no KI, the new code acting over the whole cycle; 408 kHz and 88.6 degrees by hand")
    bandwidth, margin = model_lib.linear_loop(0.1, 0.5, 0.0, old_share=0.0)
    assert bandwidth == pytest.approx(408.3e3, rel=0.005)
    assert margin == pytest.approx(88.57, abs=0.05)


def test_linear_loop_loses_margin_with_latency():
    print("linear loop: a later code costs phase margin")
    margins = [model_lib.linear_loop(0.4, 0.5375, 0.5375 / 32, share)[1] for share in (0.5, 0.6, 0.8)]
    assert margins[0] > margins[1] > margins[2]


def test_linear_loop_rejects_bad_gains():
    print("linear loop: negative G")
    with pytest.raises(model_lib.ModelError):
        model_lib.linear_loop(-0.4, 0.5, 0.01)
