# Model runs in Icarus
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_measure  # noqa: E402
import model_lib  # noqa: E402

CASE = ROOT / "tests/cases/model_blocks_tt.json"
TARGET_HZ = 22 * 50e6


def load_blocks():
    """The case's block figures, with dither delays of a fifth, a half and four fifths of a stage.

    The case came from a TDC without dither, so the delays stand in, unequal
    so that a dither state taken for another shows."""
    case = json.loads(CASE.read_text())
    blocks = {key: value for key, value in case.items() if key not in ("note", "band_map_hz")}
    blocks["map"] = {}
    for band, codes in case["band_map_hz"].items():
        for fine, value in zip(model_lib.MAP_CODES, codes):
            if value is not None:
                blocks["map"][(int(band), fine, 8)] = float(value)
    blocks["dither_delays_s"] = [share * blocks["tau_s"] for share in (0.0, 0.2, 0.5, 0.8)]
    blocks["lock_offset_s"] = model_lib.lock_offset(blocks)
    return blocks


def nearest_presets(blocks):
    """Test-mode presets at the code nearest 1.10 GHz, with KP G nearest 0.215 and KI = KP / 32."""
    table = model_lib.band_table(blocks)
    codes = [(band, fine) for band, (low, _, _) in table.items() if low is not None for fine in range(128)]
    band, fine = min(codes, key=lambda code: abs(model_lib.code_hz(blocks, *code) - TARGET_HZ))
    gain = (model_lib.code_hz(blocks, band, fine + 8) - model_lib.code_hz(blocks, band, fine - 8)) / 16
    g = gain * 20e-9 / (TARGET_HZ * blocks["tau_s"])
    _, mant, exp = min((abs(m * 2.0 ** -e - 0.215 / g), m, e) for m in range(16, 32) for e in range(1, 8))
    return {"Ratio": 2, "TestMode": 1, "BandPreset": band, "FinePreset": fine, "AuxPreset": 8,
            "KpMant": mant, "KpExp": exp, "KiShift": 5}


BLOCKS = load_blocks()
PRESETS = nearest_presets(BLOCKS)
BAND, FINE = PRESETS["BandPreset"], PRESETS["FinePreset"]


def build(folder, blocks, name="step", presets=PRESETS):
    fit = Path(folder) / f"{name}_fit.sv"
    fit.write_text(model_lib.fit_source(blocks))
    return model_lib.compile_model(folder, fit, name, presets)


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    blocks = load_blocks()
    return build(folder, blocks), folder, blocks


def lock_pair(blocks, lsb=0.0):
    """ckp minus ckr (s) of a pair lsb LSBs from the lock point, toward the flip."""
    return model_lib.lock_pair_s(blocks) + lsb * blocks["tau_s"]


def phase_offsets(run):
    return model_lib.record_offsets(run, model_lib.MEASURED_EDGE - 1)


def test_two_seeds_score_below_five_percent(step):
    print("model: 8 LSB phase step at two seeds of starting phase, compared in time")
    program, folder, blocks = step
    runs = [model_lib.phase_step(program, folder, lock_pair(blocks, 8.0), seed=seed) for seed in (1, 5)]
    lock = lock_pair(blocks)
    score = loop_measure.phase_error_pct(phase_offsets(runs[0]), phase_offsets(runs[1]), lock, 8 * blocks["tau_s"],
                                         2 * blocks["tau_s"])
    print(f"model: seeds differ by {score:.1f} % of the step")
    assert score < 5.0


def dither_state(blocks, run, offset):
    """The dither state of the first measured pair, from the offset that the TDC model saw."""
    seen = run.rows["error_lsb"][model_lib.MEASURED_EDGE] * blocks["tau_s"]
    delays = np.array(blocks["dither_delays_s"])
    state = int(np.argmin(np.abs(offset - seen - delays)))
    assert offset - seen == pytest.approx(delays[state], abs=1e-15)
    return state


@pytest.mark.parametrize("lsb", [7.7, 8.4, 3.0, -4.5])
def test_first_pair_reads_the_code_of_its_offset(step, lsb):
    print(f"model: a pair {lsb} LSB from the lock point reads the code that its offset and dither state give")
    program, folder, blocks = step
    run = model_lib.phase_step(program, folder, lock_pair(blocks, lsb), cycles=12)
    offset = blocks["lock_offset_s"] + lsb * blocks["tau_s"]
    code = model_lib.tdc_code(blocks, offset, dither_state(blocks, run, offset))
    assert run.rows["e"][model_lib.MEASURED_EDGE] == code
    assert np.sign(code) == np.sign(lsb)


def test_loop_pulls_the_step_in(step):
    print("model: the loop settles within 2 LSB and the fine code first rises")
    program, folder, blocks = step
    run = model_lib.phase_step(program, folder, lock_pair(blocks, 8.0), cycles=60)
    errors = phase_offsets(run) - lock_pair(blocks)
    assert loop_measure.settle_index(errors, 2 * blocks["tau_s"]) < 30
    assert errors[0] == pytest.approx(8 * blocks["tau_s"])
    assert run.rows["fine"][model_lib.MEASURED_EDGE + 2] > PRESETS["FinePreset"]


def phase_rate(run, first, last):
    rows = run.rows
    return (rows["phase"][last] - rows["phase"][first]) / (rows["time"][last] - rows["time"][first])


def test_dco_runs_at_the_fitted_map(step):
    print("model: the DCO runs at the fitted frequency of its preset code, scaled by map_scale")
    program, folder, blocks = step
    for scale in (1.0, 1.01):
        run = model_lib.run_model(program, folder / "warm.txt",
                                  {"cycles": 4, "dco_warm": 1, "map_scale": f"{scale:.6f}"})
        expected = model_lib.code_hz(blocks, BAND, FINE, 8, scale)
        assert phase_rate(run, 1, 3) == pytest.approx(expected, rel=1e-8)


def test_dco_inherits_a_wrong_fine_bit(tmp_path):
    print("model: a fine bit 5 of half weight slows fine 40, which holds bit 5, by about half its weight")
    blocks = load_blocks()
    straight = model_lib.code_hz(blocks, BAND, 40, 8)
    blocks["fine_bits_hz"][5] *= 0.5
    program = build(tmp_path, blocks, "weak_bit", dict(PRESETS, FinePreset=40))
    run = model_lib.run_model(program, tmp_path / "weak.txt", {"cycles": 4, "dco_warm": 1})
    assert phase_rate(run, 1, 3) == pytest.approx(model_lib.code_hz(blocks, BAND, 40, 8), rel=1e-8)
    assert phase_rate(run, 1, 3) < straight - 0.3 * blocks["fine_bits_hz"][5]


def test_dco_starts_cold(tmp_path):
    print("model: from reset release the DCO is still for its dead time, then follows the measured start")

    # The dead time is cut to 10 ns, so the start shows before the loop first acts at edge 4.
    blocks = load_blocks()
    blocks["cold_start"]["dead_s"] = 10e-9
    program = build(tmp_path, blocks, "cold")
    run = model_lib.run_model(program, tmp_path / "cold.txt", {"cycles": 6})
    expected = model_lib.code_hz(blocks, BAND, FINE, 8)
    start = blocks["cold_start"]
    origin = 2e-9 + start["dead_s"]
    assert run.rows["time"][0] < origin < run.rows["time"][1]
    assert run.rows["phase"][0] < 0.5

    # the measured windows, then the tail
    times = np.linspace(origin, run.rows["time"][3], 20001)
    since = times - origin
    ratio = np.interp(since, start["times_s"], start["ratios"])
    last = since > start["times_s"][-1]
    ratio[last] = 1 - (1 - start["ratios"][-1]) * np.exp(-(since[last] - start["times_s"][-1]) / start["tail_s"])
    cycles = np.concatenate([[0], np.cumsum((ratio[1:] + ratio[:-1]) / 2 * np.diff(times))]) * expected
    for row in (1, 2, 3):
        assumed = np.interp(run.rows["time"][row], times, cycles)
        assert run.rows["phase"][row] - run.rows["phase"][0] == pytest.approx(assumed, abs=0.02)


def test_prescaler_misdivides_above_its_top(tmp_path):
    print("model: with the prescaler's top below the DCO the first pair comes late")
    blocks = load_blocks()
    blocks["prescaler_top_hz"] = 0.9e9
    program = build(tmp_path, blocks, "slow_prescaler")
    run = model_lib.run_model(program, tmp_path / "slow.txt", {"cycles": 8, "dco_warm": 1})
    assert run.values["misdivisions"] > 100
    assert run.rows["e"][model_lib.MEASURED_EDGE] == model_lib.FULL_SCALE


@pytest.mark.parametrize("removed", [(0, 127), (0, 64, 127)])
def test_unmeasured_code_stops_the_model(tmp_path, removed):
    print(f"model: band {BAND} at fine {FINE} with fine {removed} of that band not measured stops the run")
    blocks = load_blocks()
    blocks["fine_band"] = next(band for band, codes in band_codes(blocks) if band != BAND and codes)
    for fine in removed:
        del blocks["map"][(BAND, fine, 8)]
    program = build(tmp_path, blocks, "gap")
    with pytest.raises(model_lib.ModelError):
        model_lib.run_model(program, tmp_path / "gap.txt", {"cycles": 4, "dco_warm": 1})


def band_codes(blocks):
    """(band, whether fine 0 and 127 were measured) for every band in the map."""
    return [(band, low is not None) for band, (low, _, _) in sorted(model_lib.band_table(blocks).items())]


def test_step_record_at_the_ring_frequency(tmp_path):
    print("model: step_record at the preset's own frequency matches phase_step, and a faster ring pulls the phase in")
    blocks = load_blocks()
    fit = tmp_path / "fit.sv"
    fit.write_text(model_lib.fit_source(blocks))
    presets = {key: value for key, value in PRESETS.items() if key != "TestMode"}
    own = model_lib.code_hz(blocks, BAND, FINE, 8)
    start = lock_pair(blocks, 8.0)
    same = phase_offsets(model_lib.step_record(blocks, tmp_path, fit, presets, own, start, cycles=30))
    program = build(tmp_path, blocks, "direct")
    direct = phase_offsets(model_lib.phase_step(program, tmp_path, start, cycles=30))
    assert list(same) == list(direct)
    faster = phase_offsets(model_lib.step_record(blocks, tmp_path, fit, presets, own * 1.0005, start, cycles=30))
    assert faster[0] == pytest.approx(same[0], abs=1e-15) and faster[2] < same[2]


def test_warm_start_needs_no_start_profile(tmp_path):
    print("model: a fit without start profiles runs a warm step, and a cold start stops the model")
    blocks = load_blocks()
    del blocks["cold_start"], blocks["wake_start"]
    fit = tmp_path / "fit.sv"
    fit.write_text(model_lib.fit_source(blocks))
    presets = {key: value for key, value in PRESETS.items() if key != "TestMode"}
    record = model_lib.step_record(blocks, tmp_path, fit, presets, model_lib.code_hz(blocks, BAND, FINE, 8),
                                   lock_pair(blocks, -6.0), cycles=12)
    assert phase_offsets(record)[0] == pytest.approx(lock_pair(blocks, -6.0), abs=1e-15)
    assert record.rows["e"][model_lib.MEASURED_EDGE] < 0
    program = build(tmp_path, blocks, "no_profiles")
    with pytest.raises(model_lib.ModelError):
        model_lib.run_model(program, tmp_path / "cold.txt", {"cycles": 6})
