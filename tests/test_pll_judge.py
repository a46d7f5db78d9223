# Model bench planning and judging tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_lib  # noqa: E402
import pll  # noqa: E402

PERIOD = 20e-9
FIRST = 5.25e-9


def record(lock_cycle, count, ratio=22, event_cycle=None, relock_cycle=None, values=None, spur_beta=0.0):
    """A record with lock from lock_cycle on; an event run loses lock at event_cycle and regains it at relock_cycle."""
    time = FIRST + PERIOD * np.arange(count)
    flags = (np.arange(count) >= lock_cycle).astype(int)
    if event_cycle is not None:
        flags[event_cycle + 1:relock_cycle] = 0
    states = np.where(np.arange(count) < lock_cycle - 40, 3, 4)
    rows = {name: np.zeros(count, dtype=int) for name in model_lib.RECORD_FIELDS}
    rows.update({"cycle": np.arange(count), "time": time, "lock": flags, "state": states,
                 "phase": ratio * 50e6 * time, "error_lsb": np.zeros(count), "e": np.ones(count, dtype=int)})
    steps = PERIOD / 32
    grid = 10e-6 + steps * np.arange(64 * 32)
    phase = 22 * 50e6 * grid + spur_beta / (2 * math.pi) * np.sin(2 * math.pi * 50e6 * grid)
    return model_lib.Record({}, rows, dict(values or {}), [], (grid, phase))


def blocks():
    table = {}
    for band in range(32):
        middle = 1.6e9 / 1.035 ** band
        table.update({(band, 0, 8): middle * 0.95, (band, 64, 8): middle, (band, 127, 8): middle * 1.05})
    return {"map": table, "fine_band": 10, "fine_bits_hz": [0.8e6 * 2 ** k for k in range(7)],
            "aux_unit_hz": 12.8e6, "tau_s": 30e-12, "lag_s": 0.3e-9, "prescaler_delay_s": 0.7e-9}


def test_band_step_brackets_the_target():
    print("plan: the band step at 1.10 GHz is 3.5 %")
    assert pll.band_step(blocks(), 1.1e9) == pytest.approx(1.035)


def test_band_step_outside_the_map_fails():
    print("plan: no band brackets 3 GHz")
    with pytest.raises(model_lib.ModelError):
        pll.band_step(blocks(), 3e9)


def test_lock_plan_covers_ratios_scales_and_seeds():
    print("plan: every ratio, a band step of scales and several seeds")
    runs = pll.lock_plan(blocks())
    assert len(runs) == len(pll.RATIOS) * pll.SCALE_POINTS * len(pll.SEEDS)
    for n in pll.RATIOS:
        scales = sorted({run["scale"] for run in runs if run["n"] == n})
        assert scales[0] == 1.0
        assert scales[-1] * 1.035 ** (1 / pll.SCALE_POINTS) == pytest.approx(1.035)


def test_event_plusargs_write_the_control_register():
    print("plan: relock writes S = 2, standby sets and clears its bit")
    relock = pll.plusargs({"kind": "relock", "n": 20, "scale": 1.0, "seed": 1})
    assert relock["write0_cycle"] == pll.EVENT_CYCLE and relock["write0_data"] == 2
    standby = pll.plusargs({"kind": "standby", "n": 22, "scale": 1.0, "seed": 1})
    assert standby["write0_data"] == pll.STANDBY_BIT | 2 and standby["write1_data"] == 2
    assert standby["write1_cycle"] - standby["write0_cycle"] == pll.STANDBY_CYCLES


def spur_values(gain, mant=19, exp=5):
    raw = round(gain * 2 ** pll.GAIN_FRACTION_BITS)
    return {f"read_{pll.GAIN_LOW}": raw & 0xFF, f"read_{pll.GAIN_HIGH}": raw >> 8,
            f"read_{pll.GAINS}": exp << 5 | mant, "fine_gain_hz": 0.6e6}


def runs(lock_cycles):
    """One lock run at N = 22 per lock cycle, the first holding the spur window, and one relock and standby run."""
    found = []
    for index, cycle in enumerate(lock_cycles):
        found.append({"kind": "lock", "n": 22, "scale": 1.0, "seed": index + 1, "spur": index == 0,
                      "record": record(cycle, pll.LOCK_CYCLES, values=spur_values(0.5), spur_beta=0.02)})
    found.append({"kind": "relock", "n": 20, "scale": 1.0, "seed": 1,
                  "record": record(700, pll.EVENT_CYCLE + pll.RELOCK_CYCLES, event_cycle=pll.EVENT_CYCLE,
                                   relock_cycle=pll.EVENT_CYCLE + 500)})
    wake = pll.EVENT_CYCLE + pll.STANDBY_CYCLES
    found.append({"kind": "standby", "n": 22, "scale": 1.0, "seed": 1,
                  "record": record(700, wake + pll.WAKE_CYCLES, event_cycle=pll.EVENT_CYCLE, relock_cycle=wake + 60)})
    return found


@pytest.mark.parametrize("order", [(600, 800), (800, 600)])
def test_judge_takes_the_worst_run_in_either_order(order):
    print(f"judge: lock at cycles {order}")
    figures, failures = pll.judge(runs(order), blocks())
    assert not failures
    assert figures["lock_us"] == pytest.approx((FIRST + 800 * PERIOD - pll.RESET_RELEASE_S) * 1e6)
    assert figures["relock_us"] == pytest.approx(500 * PERIOD * 1e6)
    assert figures["standby_us"] == pytest.approx(60 * PERIOD * 1e6)
    assert figures["track_cycles"] == 40


def test_judge_reads_the_trim_and_the_spur():
    print("judge: G 0.5 read back, KP 19/32, a 0.02 rad spur")
    figures, _ = pll.judge(runs((600,)), blocks())
    assert figures["trim_g"] == pytest.approx(0.5, abs=2 ** -pll.GAIN_FRACTION_BITS)
    assert figures["true_g"] == pytest.approx(0.6e6 * 20e-9 / (1.1e9 * 30e-12))
    assert figures["spur_dbc"] == pytest.approx(-40.0, abs=0.01)
    kp = 19 / 32
    bandwidth, margin = model_lib.linear_loop(figures["true_g"], kp, kp / 32, 0.5 + 1.0e-9 / 20e-9)
    assert figures["linear_bandwidth_mhz"] == pytest.approx(bandwidth / 1e6)


def test_judge_fails_a_run_that_never_locks():
    print("judge: one lock run never locks, so lock_us prints the failure value")
    found = runs((600,))
    found.insert(1, {"kind": "lock", "n": 21, "scale": 1.0, "seed": 2,
                     "record": record(pll.LOCK_CYCLES + 5, pll.LOCK_CYCLES)})
    figures, failures = pll.judge(found, blocks())
    assert figures["lock_us"] == pll.FAILED_US
    assert len(failures) == 1 and "N = 21" in failures[0]


def test_judge_needs_lock_before_the_ratio_change():
    print("judge: a relock run that was not locked at N = 20 fails")
    found = runs((600,))
    found[1]["record"] = record(pll.EVENT_CYCLE + 10, pll.EVENT_CYCLE + pll.RELOCK_CYCLES)
    figures, failures = pll.judge(found, blocks())
    assert figures["relock_us"] == pll.FAILED_US


def test_judge_without_readback_fails():
    print("judge: the spur run read no registers")
    found = runs((600,))
    found[0]["record"].values.clear()
    with pytest.raises(model_lib.ModelError):
        pll.judge(found, blocks())


def test_judge_without_a_locked_spur_run_prints_lock_figures_only():
    print("judge: the N = 22 spur run never locks, so only the lock figures print")
    found = runs((600,))
    found[0]["record"] = record(pll.LOCK_CYCLES + 5, pll.LOCK_CYCLES)
    figures, failures = pll.judge(found, blocks())
    assert figures["lock_us"] == pll.FAILED_US
    assert "trim_g" not in figures and "spur_dbc" not in figures
    assert len(failures) == 1
