# Loop waveform measurements
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns {name: array} for the time column and each requested column.
    Any missing column, short file or unparsed line raises MeasurementError.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds {len(lines)} lines, too few for a waveform")

    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in ["time", *columns] if name.lower() not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number: {line[:60]}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    # keep the last of repeated time points, which ngspice writes at digital events
    step = np.diff(data[:, names.index("time")])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.concatenate([step > 0, [True]])]
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, wave, start, stop):
    """Mean frequency of the rising zero crossings of wave between start and stop."""
    edges = crossings(time, wave, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising crossings between {start:.4g} and {stop:.4g} s, too few")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def logic_levels(time, waveform, instants, vdd):
    """The 0 or 1 that a waveform holds at each instant, read at vdd/2."""
    return (np.interp(instants, time, waveform) > vdd / 2).astype(int)


def signed_word(bits):
    """Two's-complement value of bit arrays given most significant first."""
    width = len(bits)
    word = np.zeros_like(bits[0])
    for bit in bits:
        word = word * 2 + bit
    return np.where(word >= 2 ** (width - 1), word - 2 ** width, word)


def lock_record(table, vdd, clock, lock, error_bits):
    """Lock flag and phase error e at each rising edge of the reference clock.

    The logic updates e and the flag on the falling edge, so the rising edge
    reads them half a cycle after they settled.
    """
    time = table["time"]
    edges = crossings(time, table[clock], vdd / 2, rising=True)
    flag = logic_levels(time, table[lock], edges, vdd)
    bits = [logic_levels(time, table[name], edges, vdd) for name in error_bits]
    return edges, flag, signed_word(bits)


def locked(flag, error, cycles=20, limit=3):
    """1 when the flag is set and abs(e) <= limit over each of the last cycles, else 0."""
    if len(flag) < cycles or len(error) < cycles:
        raise MeasurementError(f"only {min(len(flag), len(error))} reference cycles recorded, {cycles} needed")
    tail_flag = np.asarray(flag[-cycles:])
    tail_error = np.asarray(error[-cycles:])
    return int(bool(np.all(tail_flag == 1) and np.max(np.abs(tail_error)) <= limit))


def mean_power_mw(time, volts, current, window):
    """Mean supply power in mW over the last window seconds.

    current is ngspice's branch current of the supply source, which is
    negative while the source delivers power.
    """
    if time[-1] - time[0] < window:
        raise MeasurementError(f"the run is {time[-1] - time[0]:.3g} s long, shorter than the {window:.3g} s window")
    start = time[-1] - window
    grid = np.concatenate([[start], time[time > start]])
    power = -np.interp(grid, time, volts) * np.interp(grid, time, current)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    result = energy / window * 1e3
    if not math.isfinite(result):
        raise MeasurementError("power is not finite")
    return result


def last_rise(flag):
    """Index of the flag's last rise when it holds to the end, else None."""
    flag = np.asarray(flag)
    if flag.ndim != 1 or not len(flag) or np.any((flag != 0) & (flag != 1)):
        raise MeasurementError("a flag must be a row of 0 and 1")
    rises = np.nonzero((flag[1:] == 1) & (flag[:-1] == 0))[0] + 1
    if not len(rises) or flag[-1] != 1:
        return None
    return int(rises[-1])


def periods(outputs, frequency):
    """Length of each output period in whole input cycles, from the edge times.

    Counting input edges between output edges miscounts when an output edge
    lands within picoseconds of an input edge, as the first edge after reset
    does, because it comes a few ps later than the steady ones. The period
    rounded to whole input cycles has no such race."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or not np.all(np.isfinite(outputs)) or not frequency > 0:
        raise MeasurementError("output edges must be a row of finite times and the frequency positive")
    if np.any(np.diff(outputs) <= 0):
        raise MeasurementError("output edges must rise in time")
    return [int(round(cycles)) for cycles in np.diff(outputs) * frequency]


def pair_offsets(references, dividers, period=20e-9):
    """Each reference edge's nearest divider edge minus it (s).

    A reference edge with no divider edge within a quarter period fails,
    because the pair that the TDC measured is then not among the edges."""
    references = np.asarray(references, dtype=float)
    dividers = np.asarray(dividers, dtype=float)
    for name, edges in (("reference", references), ("divider", dividers)):
        if edges.ndim != 1 or not len(edges) or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"the {name} edges must be a row of rising finite times")
    index = np.searchsorted(dividers, references)
    before = dividers[np.clip(index - 1, 0, len(dividers) - 1)] - references
    after = dividers[np.clip(index, 0, len(dividers) - 1)] - references
    nearest = np.where(np.abs(before) <= np.abs(after), before, after)
    far = np.nonzero(np.abs(nearest) > period / 4)[0]
    if len(far):
        raise MeasurementError(f"no divider edge within a quarter period of reference edge {far[0]} "
                               f"at {references[far[0]]:.6g} s")
    return nearest


def settle_index(errors, limit):
    """First index from which every value stays within limit."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    return 0 if not len(outside) else int(outside[-1]) + 1


def phase_error_pct(first, second, lock, step, settle, settled_cycles=10):
    """Largest difference of two runs' pair offsets over the transient, in % of the step.

    first and second are pair offsets (s) from the first measured pair on,
    lock is the offset at the lock point and step the first pair's distance
    from it. The transient ends where the later run comes within settle of
    the lock point for good, and each run must then stay there for
    settled_cycles."""
    runs = []
    for name, offsets in (("first", first), ("second", second)):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.ndim != 1 or len(offsets) < 2 or not np.all(np.isfinite(offsets)):
            raise MeasurementError(f"the {name} run holds too few pair offsets, or one that is not finite")
        runs.append(offsets - lock)
    if not (math.isfinite(step) and step != 0 and math.isfinite(settle) and 0 < settle < abs(step)):
        raise MeasurementError(f"the step ({step:.4g} s) must exceed the settling band ({settle:.4g} s)")
    ends = []
    for name, offsets in zip(("first", "second"), runs):
        end = settle_index(offsets, settle)
        if len(offsets) - end < settled_cycles:
            raise MeasurementError(f"the {name} run does not stay within {settle:.4g} s of the lock point "
                                   f"for {settled_cycles} cycles")
        ends.append(end)
    end = max(ends)
    if end >= min(len(offsets) for offsets in runs):
        raise MeasurementError("the shorter run ends before both have settled")
    difference = np.abs(runs[0][:end + 1] - runs[1][:end + 1])
    return 100 * float(difference.max()) / abs(step)
