# Loop measurement tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure as measure  # noqa: E402

VDD = 1.8
PERIOD = 20e-9
BITS = [f"e{bit}" for bit in range(6, -1, -1)]


def clock(time, period=PERIOD, delay=0.0):
    phase = ((time - delay) % period) / period
    return np.where(phase < 0.5, VDD, 0.0)


def write_loop_table(path, errors, flags, glitch=None):
    """A reference clock, with e and the lock flag changing at each falling edge.

    Rising edge k reads errors[k - 1]. glitch puts that value on the e bits
    for an eighth of a period either side of every falling edge, where a
    reader on the wrong edge would look.
    """
    step = PERIOD / 200
    time = np.arange(0, PERIOD * len(errors), step) + 1e-12
    ckr = clock(time, delay=PERIOD / 4)
    cycle = np.floor((time - PERIOD / 4 - PERIOD / 2) / PERIOD).astype(int)
    cycle = np.clip(cycle, 0, len(errors) - 1)
    value = np.array(errors)[cycle]
    flag = np.array(flags)[cycle]
    if glitch is not None:
        from_fall = (time - PERIOD / 4 - PERIOD / 2 + PERIOD / 8) % PERIOD
        value = np.where(from_fall < PERIOD / 4, glitch, value)
    word = np.where(value < 0, value + 128, value)
    columns = {"time": time, "ckr": ckr, "lock": flag * VDD}
    for bit in range(7):
        columns[f"e{bit}"] = ((word >> bit) & 1) * VDD
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{number:.9e}" for number in row) + "\n")


def record(path):
    table = measure.read_table(path, ["ckr", "lock", *BITS])
    return measure.lock_record(table, VDD, "ckr", "lock", BITS)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 100e-9, 10001)
    wave = clock(time, delay=5e-9)
    rising = measure.crossings(time, wave, VDD / 2, rising=True)
    falling = measure.crossings(time, wave, VDD / 2, rising=False)
    assert rising[0] == pytest.approx(5e-9, abs=0.02e-9)
    assert falling[0] == pytest.approx(15e-9, abs=0.02e-9)
    assert np.diff(rising) == pytest.approx(np.full(len(rising) - 1, PERIOD), abs=0.02e-9)


def test_signed_word_both_signs():
    bits = [np.array([0, 1, 1]), np.array([1, 1, 0]), np.array([1, 1, 0])]
    assert list(measure.signed_word(bits)) == [3, -1, -4]


def test_lock_record_reads_each_cycle(tmp_path):
    errors = [17, 13, -9, 5, 3, -1, 1, -3, 2, 0, -2, 1] * 3
    flags = [0] * 10 + [1] * 26
    write_loop_table(tmp_path / "loop.txt", errors, flags)
    edges, flag, error = record(tmp_path / "loop.txt")
    assert len(edges) == len(errors)
    assert list(error[-12:]) == errors[-13:-1]
    assert list(flag[:12]) == [0] * 11 + [1]


def test_locked_when_settled(tmp_path):
    errors = [33, 17, 9, 5] + [1, -1, 3, -3] * 8
    flags = [0] * 12 + [1] * 24
    write_loop_table(tmp_path / "loop.txt", errors, flags)
    _, flag, error = record(tmp_path / "loop.txt")
    assert measure.locked(flag, error) == 1


def test_reads_on_the_rising_edge(tmp_path):
    errors = [1, -1] * 18
    write_loop_table(tmp_path / "loop.txt", errors, [1] * 36, glitch=-33)
    _, flag, error = record(tmp_path / "loop.txt")
    assert measure.locked(flag, error) == 1
    table = measure.read_table(tmp_path / "loop.txt", ["ckr", "lock", *BITS])
    falling = measure.crossings(table["time"], table["ckr"], VDD / 2, rising=False)
    bits = [measure.logic_levels(table["time"], table[name], falling, VDD) for name in BITS]
    assert np.all(measure.signed_word(bits) == -33)


@pytest.mark.parametrize("position", [0, -1])
def test_one_large_error_unlocks_in_either_place(position):
    error = np.ones(20, dtype=int)
    error[position] = 5
    assert measure.locked(np.ones(20, dtype=int), error) == 0
    error[position] = -5
    assert measure.locked(np.ones(20, dtype=int), error) == 0
    error[position] = -3
    assert measure.locked(np.ones(20, dtype=int), error) == 1


@pytest.mark.parametrize("position", [0, -1])
def test_flag_dropped_in_either_place_unlocks(position):
    flag = np.ones(20, dtype=int)
    flag[position] = 0
    assert measure.locked(flag, np.ones(20, dtype=int)) == 0


def test_only_the_last_cycles_count():
    error = np.array([33] * 10 + [1] * 20)
    assert measure.locked(np.ones(30, dtype=int), error) == 1
    error = np.array([1] * 20 + [33] * 10)
    assert measure.locked(np.ones(30, dtype=int), error) == 0


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasurementError):
        measure.locked(np.ones(19, dtype=int), np.ones(19, dtype=int))


def test_power_of_a_known_current():
    time = np.linspace(0, 1.5e-6, 3001)
    volts = np.full_like(time, VDD)
    current = np.where(time < 1.0e-6, -2e-3, -5e-3)
    assert measure.mean_power_mw(time, volts, current, 0.5e-6) == pytest.approx(9.0, rel=2e-3)


def test_power_window_is_the_last_one():
    time = np.linspace(0, 1.5e-6, 3001)
    volts = np.full_like(time, VDD)
    current = np.where(time < 0.5e-6, -5e-3, -2e-3)
    assert measure.mean_power_mw(time, volts, current, 0.5e-6) == pytest.approx(3.6, rel=2e-3)


def test_power_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 1e-6, 50), np.linspace(1e-6, 1.5e-6, 7001)[1:]]))
    volts = np.full_like(time, VDD)
    current = -1e-3 * (1 + np.sin(2 * np.pi * 1.1e9 * time))
    assert measure.mean_power_mw(time, volts, current, 0.5e-6) == pytest.approx(1.8, rel=5e-3)


def test_power_sign_follows_the_source():
    time = np.linspace(0, 1e-6, 101)
    volts = np.full_like(time, VDD)
    assert measure.mean_power_mw(time, volts, np.full_like(time, 1e-3), 0.5e-6) == pytest.approx(-1.8)


def test_power_needs_a_long_enough_run():
    time = np.linspace(0, 0.4e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.mean_power_mw(time, np.full_like(time, VDD), np.full_like(time, -1e-3), 0.5e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "absent.txt", ["ckr"])


def test_missing_column_fails(tmp_path):
    write_loop_table(tmp_path / "loop.txt", [1] * 25, [1] * 25)
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "loop.txt", ["ckr", "lock", "e7"])


def test_garbled_line_fails(tmp_path):
    write_loop_table(tmp_path / "loop.txt", [1] * 25, [1] * 25)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "loop.txt", ["ckr"])


def test_truncated_line_fails(tmp_path):
    write_loop_table(tmp_path / "loop.txt", [1] * 25, [1] * 25)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-2])
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "loop.txt", ["ckr"])


def test_nan_fails(tmp_path):
    write_loop_table(tmp_path / "loop.txt", [1] * 25, [1] * 25)
    lines = (tmp_path / "loop.txt").read_text().splitlines()
    fields = lines[10].split()
    fields[1] = "nan"
    lines[10] = " ".join(fields)
    (tmp_path / "loop.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "loop.txt", ["ckr"])


def test_repeated_time_points_keep_the_last(tmp_path):
    (tmp_path / "loop.txt").write_text("time ckr\n0 0\n1e-9 0.5\n1e-9 1.5\n2e-9 1.8\n")
    table = measure.read_table(tmp_path / "loop.txt", ["ckr"])
    assert list(table["time"]) == [0, 1e-9, 2e-9]
    assert list(table["ckr"]) == [0, 1.5, 1.8]


def test_time_running_backwards_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("time ckr\n0 0\n2e-9 0.5\n1e-9 1.5\n3e-9 1.8\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(tmp_path / "loop.txt", ["ckr"])


def test_frequency_of_a_known_wave():
    time = np.linspace(0, 60e-9, 120001)
    wave = np.sin(2 * np.pi * 1.1e9 * time + 0.3)
    assert measure.frequency(time, wave, 30e-9, 60e-9) == pytest.approx(1.1e9, rel=1e-5)
    assert measure.frequency(time, -wave, 30e-9, 60e-9) == pytest.approx(1.1e9, rel=1e-5)


def test_frequency_uses_only_its_window():
    time = np.linspace(0, 60e-9, 120001)
    wave = np.where(time < 30e-9, np.sin(2 * np.pi * 1.0e9 * time), np.sin(2 * np.pi * 1.2e9 * time))
    assert measure.frequency(time, wave, 31e-9, 60e-9) == pytest.approx(1.2e9, rel=1e-4)
    assert measure.frequency(time, wave, 0.0, 29e-9) == pytest.approx(1.0e9, rel=1e-4)


def test_frequency_needs_edges():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.ones_like(time), 0.0, 10e-9)


def pulses(time, rises, width=5e-9):
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.where((time >= rise) & (time < rise + width), VDD, wave)
    return wave


# pair offsets and the model's agreement in time

TAU = 25e-12


@pytest.mark.parametrize("offset", [0.39e-9, -0.39e-9])
def test_pair_offsets_take_the_nearest_divider_edge(offset):
    print(f"pairs: divider edges {offset * 1e9:+.2f} ns from each reference edge, and others 10 ns away")
    references = 5e-9 + 20e-9 * np.arange(6)
    dividers = np.sort(np.concatenate([references + offset, references + 10e-9]))
    assert measure.pair_offsets(references, dividers) == pytest.approx([offset] * 6, abs=1e-18)


def test_pair_offsets_of_waveform_edges():
    print("pairs: offsets read from ckp and ckr pulses at vdd/2")
    time = np.arange(0, 130e-9, 2e-12)
    references = 5e-9 + 20e-9 * np.arange(6)
    shifts = np.array([-300, -150, -60, -20, 10, 0]) * 1e-12
    reference = pulses(time, references)
    divider = pulses(time, np.sort(np.concatenate([references + shifts, references + 10e-9])), width=4e-9)
    found = measure.pair_offsets(measure.crossings(time, reference, VDD / 2),
                                 measure.crossings(time, divider, VDD / 2))
    assert found == pytest.approx(shifts, abs=2.5e-12)


@pytest.mark.parametrize("references, dividers", [
    ([5e-9, 25e-9], [5.1e-9]),                     # the second edge has no divider edge near it
    ([5e-9, 25e-9], [10.1e-9, 30.1e-9]),           # a quarter period away
    ([25e-9, 5e-9], [5.1e-9, 25.1e-9]),            # falling times
    ([5e-9, float("nan")], [5.1e-9, 25.1e-9]),
    ([5e-9, 25e-9], []),
])
def test_pair_offsets_reject_missing_or_garbled_edges(references, dividers):
    print("pairs: missing or garbled edges fail")
    with pytest.raises(measure.MeasurementError):
        measure.pair_offsets(references, dividers)


LOCK = -180e-12


def course(lsb, settled=20):
    """Pair offsets (s) of a run whose phase error in LSB is lsb, then settled around the lock point."""
    return LOCK + TAU * np.array(list(lsb) + [0.5, -0.5] * (settled // 2))


def test_phase_error_of_equal_runs_is_zero():
    print("agreement: the same course twice")
    run = course([8, 6, 4, 2.5, 1])
    assert measure.phase_error_pct(run, run, LOCK, 8 * TAU, 2 * TAU) == 0.0


def test_phase_error_known_difference_both_orders():
    print("agreement: 2 LSB apart at one cycle of an 8 LSB step is 25 %, in either order")
    first, second = course([8, 6, 4, 2.5, 1]), course([8, 6, 2, 2.5, 1])
    assert measure.phase_error_pct(first, second, LOCK, 8 * TAU, 2 * TAU) == pytest.approx(25.0)
    assert measure.phase_error_pct(second, first, LOCK, 8 * TAU, 2 * TAU) == pytest.approx(25.0)


def test_phase_error_swapped_sign():
    print("agreement: a run that leaves the lock point the other way differs by twice the step")
    first = course([8, 6, 4, 3, 1])
    second = LOCK - (first - LOCK)
    assert measure.phase_error_pct(first, second, LOCK, 8 * TAU, 2 * TAU) == pytest.approx(200.0)


def test_phase_error_stops_where_both_settle():
    print("agreement: differences once both runs stay within 2 LSB don't count")
    first = course([8, 4, 1.5, 1.9, -1.9, 1.0])
    second = course([8, 4, 1.5, -1.9, 1.9, -1.0])
    assert measure.phase_error_pct(first, second, LOCK, 8 * TAU, 2 * TAU) == pytest.approx(0.0)


def test_phase_error_window_follows_the_slower_run():
    print("agreement: the window lasts until the later run settles, in either order")
    fast, slow = course([8, 4, 1, 0.5, 0.2, 0.1]), course([8, 7, 6, 5, 4, 3])
    assert measure.phase_error_pct(fast, slow, LOCK, 8 * TAU, 2 * TAU) == pytest.approx(100 * 5 / 8)
    assert measure.phase_error_pct(slow, fast, LOCK, 8 * TAU, 2 * TAU) == pytest.approx(100 * 5 / 8)


@pytest.mark.parametrize("first, second, step, settle", [
    (course([8, 4]), LOCK + TAU * np.array([8, 4, 6, 6, 6]), 8 * TAU, 2 * TAU),      # never settles
    (course([8, 4]), course([8])[:1], 8 * TAU, 2 * TAU),                              # too short
    (LOCK + TAU * np.array([8.0] * 25 + [0.0] * 10), course([8])[:12], 8 * TAU, 2 * TAU),  # shorter run ends first
    (course([8, 4]), course([8, 4]) + np.where(np.arange(22) == 3, np.nan, 0), 8 * TAU, 2 * TAU),
    (course([8, 4]), course([8, 4]), 0.0, 2 * TAU),                                   # no step
    (course([8, 4]), course([8, 4]), 8 * TAU, 9 * TAU),                               # band wider than the step
])
def test_phase_error_rejects_bad_input(first, second, step, settle):
    print("agreement: bad courses must fail")
    with pytest.raises(measure.MeasurementError):
        measure.phase_error_pct(first, second, LOCK, step, settle)


@pytest.mark.parametrize("flag, index", [([0, 0, 1, 1], 2), ([0, 1, 0, 1, 1], 3), ([1, 1, 1], None),
                                         ([0, 1, 1, 0], None), ([0, 0, 0], None)])
def test_last_rise(flag, index):
    print(f"flag {flag}: last rise at {index}")
    assert measure.last_rise(flag) == index


@pytest.mark.parametrize("flag", [[0, 2, 1], [], [[0, 1]]])
def test_last_rise_rejects_a_garbled_flag(flag):
    print(f"flag {flag} is not a row of 0 and 1")
    with pytest.raises(measure.MeasurementError):
        measure.last_rise(flag)


# periods in input cycles

def test_periods_survive_a_late_first_edge():
    frequency = 2.291e9
    steady = 3e-9 + np.cumsum([0, 10, 10, 11, 11]) / frequency
    outputs = steady.copy()
    outputs[0] += 15e-12
    assert measure.periods(outputs, frequency) == [10, 10, 11, 11]


def test_periods_catch_a_misdivision():
    frequency = 1.4e9
    outputs = np.cumsum([0, 10, 9, 11, 12]) / frequency
    assert measure.periods(outputs, frequency) == [10, 9, 11, 12]


@pytest.mark.parametrize("outputs, frequency", [([1e-9, float("nan"), 3e-9], 1e9), ([2e-9, 1e-9], 1e9),
                                                 ([1e-9, 2e-9], 0.0), ([[1e-9, 2e-9]], 1e9)])
def test_periods_reject_garbled_edges(outputs, frequency):
    with pytest.raises(measure.MeasurementError):
        measure.periods(outputs, frequency)
