# DCO noise estimate
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import say  # noqa: E402

# frequency run
BOOST_S = 8e-9
SETTLE_S = 2e-9
WINDOW_CYCLES = 5
WINDOW_S = 6.6e-9
GAIN_STEP = 8
COARSE_STEP_S = 20e-12

# kick run
# Each kick puts 1.5 fC into stage1_p, about 1 % of C_node times the swing.
# Every other ring node is taken to have the same ISF, shifted by its own
# delay. Stage 2 carries the same load as stage 1, and the output stage is
# taken as alike, because a kick moves an edge by about the charge over the
# drive current, whatever the load.
KICKED_NODE = "stage1_p"
KICK_AMPS = 100e-6
KICK_RISE_S = 5e-12
KICK_FLAT_S = 10e-12
KICKS = 20
KICK_CYCLES = 2
KICK_STRIDE = 7
QUIET_CYCLES = 2
TAIL_CYCLES = 1.5
STEPS_PER_CYCLE = 200

# Kicks come every 2.35 cycles. The fit skips the cycle after each kick, where
# the edge transient lies, and a slow tail of a few percent of the shift still
# reaches the next reading. The prescaler moves the edges in a pattern of
# about 50 fs that repeats with its ten-cycle output, as large as a small
# kick's shift, so the fit takes the pattern out slot by slot.
PATTERN_CYCLES = 10
RECOVERY_CYCLES = 1.0
DRIFT_DEGREE = 3
MINIMUM_KICKS = 20
MAXIMUM_GAP = 0.1
RESIDUAL_SHARE = 0.05

# frozen cycle
FROZEN_POINTS = 12
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e8
NOISE_PER_DECADE = 3
CAPACITANCE_HZ = 1e9
HELD_NODES = list(dco_lib.RING_NODES) + ["tail"]

# frequency-noise generator
# The model draws the DCO's frequency noise as white noise plus first- and
# second-order sources whose corners are spread evenly in log frequency. A
# level for each makes their sum follow the estimate's spectrum over the
# jitter band, where the mirror-gate filters shape the mirrors' flicker well
# away from 1 / f. The second-order sources follow that filtered flicker.
FIT_LOW_HZ = 10e3
FIT_HIGH_HZ = 25e6
OFFSET_HZ = 1e6
GENERATOR_SOURCES = 10
GENERATOR_LOW_HZ = 1e3
GENERATOR_HIGH_HZ = 30e6
GENERATOR_PER_DECADE = 20

# tail noise groups
RING_DEVICE = re.compile(r"\.x(m[npkl][123][pn]|mh|ms\w+|rh\w+|mq)\.")
TAIL_GROUPS = (("tail_mirror", re.compile(r"xdco\.x(mt|mb3|mb4|rt|st|std|mdr|mb11|mdd|mdp)\.")),
               ("dac_mirror", re.compile(r"xdco\.x(m[ucgji]_\w+|mb5|mb6|rd|sd|sdd|mb9|mb10|rc)\.")),
               ("bias", re.compile(r"xbias\.|xdco\.x(mb1|mb1b|mb2|mb2b)\.")))


class EstimateFailed(dco_lib.MeasurementFailed):
    pass


# raw files

def read_raw(path):
    """{name: array} from an ngspice raw file, binary or ASCII, real or complex."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise EstimateFailed(f"cannot read {path}: {error}") from None
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise EstimateFailed(f"{path}: the header ends early")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode(errors="replace").split()
                position = end + 1
                if len(fields) < 2:
                    raise EstimateFailed(f"{path}: garbled variable list")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise EstimateFailed(f"{path}: no point count") from None
    complex_data = "complex" in header.get("flags", "").lower()
    width = 2 if complex_data else 1
    if not names or points < 1:
        raise EstimateFailed(f"{path}: no data")
    if line.startswith("Binary:"):
        values = np.frombuffer(data[position:], dtype=np.float64)
        if len(values) < points * len(names) * width:
            raise EstimateFailed(f"{path}: {len(values)} values, {points * len(names) * width} expected")
        values = values[:points * len(names) * width]
    else:
        words = data[position:].decode(errors="replace").replace(",", " ").split()
        numbers = []
        size = len(names) * width + 1
        for row in range(points):
            fields = words[row * size:(row + 1) * size]
            if len(fields) != size:
                raise EstimateFailed(f"{path}: point {row} is short")
            numbers += fields[1:]
        values = np.array(numbers, dtype=float)
    values = values.reshape(points, len(names), width)
    table = {}
    for index, name in enumerate(names):
        column = values[:, index, 0] if width == 1 else values[:, index, 0] + 1j * values[:, index, 1]
        if not np.all(np.isfinite(column)):
            raise EstimateFailed(f"{path}: {name} holds a value that is not finite")
        table[name] = column
    return table


# runs

def _voltage(table, node):
    for name in (f"v({node})", node):
        if name in table:
            return table[name]
    raise EstimateFailed(f"the run saved no voltage of {node}")


def _node(node, instance="xdco"):
    return node if node in dco_lib.PORT_NODES else f"{instance}.{node}"


def frequency_run(folder, band, fine, aux, name="dco_noise_frequency"):
    """Carrier, local fine gain and the ring's state at the end of a run at 50 steps a cycle.

    The ring starts with boost high, so the mirror gates take up its start,
    runs at fine + GAIN_STEP (fine - GAIN_STEP near the top) and then at fine.
    Returns {"carrier_hz", "gain_hz", "period_s", "state": {node: V}, "last_edge_s", "stop_s"}."""
    folder = Path(folder)
    other = fine + GAIN_STEP if fine + GAIN_STEP < dco_lib.FINES else fine - GAIN_STEP
    change = BOOST_S + SETTLE_S + WINDOW_S
    stop = change + SETTLE_S + WINDOW_S
    lines = dco_lib.fixture(codes=[(0.0, band, other, aux), (change, band, fine, aux)],
                            boost=dco_lib.boost_start(BOOST_S))
    control = ["set num_threads=1", f"tran {COARSE_STEP_S:.3g} {stop:.6e} 0 {COARSE_STEP_S:.3g}", f"write {name}.raw"]
    ngspice_run.run(name, dco_lib.deck(lines, dco_lib.kick(), control, solver="klu"), folder=folder)
    table = read_raw(folder / f"{name}.raw")
    edges = dco_lib.rising_edges(table["time"], _voltage(table, "ckv_p") - _voltage(table, "ckv_n"))
    other_hz = dco_lib.window_frequency(edges, change - WINDOW_S, change, cycles=WINDOW_CYCLES)
    carrier = dco_lib.window_frequency(edges, stop - WINDOW_S, stop, cycles=WINDOW_CYCLES)
    gain = (other_hz - carrier) / (other - fine)
    if not gain > 0:
        raise EstimateFailed(f"fine gain {gain:.4g} Hz per LSB is not positive")

    # keep the last node voltages
    state = {}
    for key, column in table.items():
        match = re.fullmatch(r"v\((.+)\)", key) or re.fullmatch(r"([^()#]+)", key)
        if match and key != "time" and "#" not in key:
            state[match[1]] = float(column[-1])
    return {"carrier_hz": carrier, "gain_hz": gain, "period_s": 1 / carrier, "state": state,
            "last_edge_s": float(edges[-1]), "stop_s": float(table["time"][-1])}


def kick_times(first_edge_s, period_s, kicks=KICKS, cycles=KICK_CYCLES, stride=KICK_STRIDE):
    """Centres of the kicks, one every cycles + stride / kicks periods from first_edge_s.

    With stride prime to kicks, the phases (k + 0.5) / kicks come each once,
    in an order that spreads the slow tails of earlier kicks over the cycle."""
    if math.gcd(stride, kicks) != 1:
        raise ValueError(f"stride {stride} shares a factor with {kicks} kicks")
    spacing = cycles + stride / kicks
    return first_edge_s + period_s * (0.5 / kicks + spacing * np.arange(kicks))


def kick_wave(times, amps=KICK_AMPS, rise=KICK_RISE_S, flat=KICK_FLAT_S):
    """A pwl of trapezoid current pulses centred on times."""
    points = ["0 0"]
    for centre in times:
        start = centre - rise - flat / 2
        for time, level in ((start, 0), (start + rise, amps), (start + rise + flat, amps),
                            (start + 2 * rise + flat, 0)):
            points.append(f"{time:.6e} {level:g}")
    return "pwl(" + " ".join(points) + ")"


def kick_run(folder, band, fine, aux, lead, name="dco_noise_kicks"):
    """The kick transient at STEPS_PER_CYCLE steps a cycle, started from the state at the end of lead.

    lead is the frequency run's result. Returns {"time", "vd", node voltages
    ("stage1_p", ..., "tail"), "kicks": s, "charge": C, "stop": s}."""
    folder = Path(folder)
    period = lead["period_s"]
    first = lead["last_edge_s"] - lead["stop_s"] + period
    times = kick_times(first + QUIET_CYCLES * period, period)
    stop = float(times[-1] + TAIL_CYCLES * period)

    lines = dco_lib.fixture(codes=(band, fine, aux))
    lines += f"Ikick 0 {_node(KICKED_NODE)} {kick_wave(times)}\n"
    start = dco_lib.ic_line(lead["state"])
    saved = " ".join(f"v({_node(node)})" for node in HELD_NODES)
    step = period / STEPS_PER_CYCLE
    control = ["set num_threads=1", f"save {saved}", f"tran {step:.4g} {stop:.6e} 0 {step:.4g}", f"write {name}.raw"]
    ngspice_run.run(name, dco_lib.deck(lines, start, control, solver="klu"), folder=folder)
    table = read_raw(folder / f"{name}.raw")
    result = {"time": table["time"], "kicks": times, "charge": KICK_AMPS * (KICK_RISE_S + KICK_FLAT_S), "stop": stop}
    for node in HELD_NODES:
        result[node] = _voltage(table, _node(node))
    result["vd"] = result["ckv_p"] - result["ckv_n"]
    return result


# kick analysis

def crossings(time, volts):
    """Rising and falling zero crossings of volts, merged in order, and which of them rise."""
    rising = dco_lib.rising_edges(time, volts)
    falling = dco_lib.rising_edges(time, -np.asarray(volts, dtype=float))
    edges = np.concatenate([rising, falling])
    order = np.argsort(edges)
    rises = np.concatenate([np.ones(len(rising), bool), np.zeros(len(falling), bool)])[order]
    edges = edges[order]
    if len(edges) < 4 or np.any(rises[1:] == rises[:-1]):
        raise EstimateFailed("the crossings do not alternate between rising and falling")
    return edges, rises


def kick_shifts(edges, rises, kicks, period_s, recovery=RECOVERY_CYCLES, pattern=PATTERN_CYCLES,
                degree=DRIFT_DEGREE):
    """Time shift (s) of the edges after each kick, and the fit's rms residual (s).

    edges are alternating rising and falling crossings. One least-squares
    fit takes every edge outside the recovery window after a kick as a
    polynomial drift in the half-cycle count, a pattern repeating every
    `pattern` cycles (one value per half-cycle slot) and a step at each
    kick. A negative shift means the kick advanced the phase."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))) or not period_s > 0:
        raise EstimateFailed("edges, kicks or period are not finite")
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise EstimateFailed("the kicks are missing or out of order")
    half = np.arange(len(edges))
    after = edges[:, None] > kicks[None, :]
    since = np.where(after, edges[:, None] - kicks[None, :], np.inf).min(axis=1)
    kept = since > recovery * period_s

    # check edges between kicks
    count = after[kept].sum(axis=1)
    for index in range(len(kicks) + 1):
        if not np.any(count == index):
            raise EstimateFailed(f"no edge outside the recovery between kicks {index - 1} and {index}")

    # build drift, pattern and steps
    scaled = 2 * half / max(half[-1], 1) - 1
    columns = [scaled ** power for power in range(degree + 1)]
    slots = 2 * pattern
    columns += [(half % slots == slot).astype(float) for slot in range(1, slots)]
    columns += [after[:, index].astype(float) for index in range(len(kicks))]
    matrix = np.array(columns).T[kept]
    if matrix.shape[0] <= matrix.shape[1]:
        raise EstimateFailed(f"{matrix.shape[0]} edges are too few for {matrix.shape[1]} unknowns")
    solution, _, rank, _ = np.linalg.lstsq(matrix, edges[kept], rcond=None)
    if rank < matrix.shape[1]:
        raise EstimateFailed("the kick fit is singular")
    residual = edges[kept] - matrix @ solution
    return solution[-len(kicks):], float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(edges, rises, kicks, period_s):
    """Phase (cycles, 0 to 1) of each kick after the last rising crossing before it."""
    rising = np.asarray(edges)[np.asarray(rises)]
    phases = []
    for kick in kicks:
        before = rising[rising < kick]
        if len(before) == 0:
            raise EstimateFailed(f"no rising crossing before the kick at {kick:.4g} s")
        phases.append(((kick - before[-1]) / period_s) % 1.0)
    return np.array(phases)


# frozen cycle

def quiet_cycle(kicks, edges, rises):
    """Start and end (s) of the last whole cycle, from rising crossing to rising crossing, before the first kick."""
    rising = np.asarray(edges)[np.asarray(rises)]
    before = rising[rising < kicks[0] - KICK_RISE_S - KICK_FLAT_S / 2]
    if len(before) < 2:
        raise EstimateFailed("no whole cycle before the first kick")
    return float(before[-2]), float(before[-1])


def frozen_states(record, start, end, points=FROZEN_POINTS):
    """Held node voltages at points evenly spread over the quiet cycle, as [{node: V}]."""
    phases = np.arange(points) / points
    instants = start + phases * (end - start)
    return [{node: float(np.interp(instant, record["time"], record[node])) for node in HELD_NODES}
            for instant in instants]


def device_spectra(table):
    """{device: (total, flicker)} power spectra (A^2/Hz) of each noise generator in a noise1 table.

    A generator's total is the vector that has a flicker part beside it.
    The totals must add up to onoise_spectrum, or a part was missed."""
    spectra = {}
    for name, column in table.items():
        for suffix in (".1overf", "_1overf"):
            if name.endswith(suffix) and name[:-len(suffix)] in table:
                total = name[:-len(suffix)]
                device = re.sub(r"^onoise[._]", "", total)
                spectra[device] = (np.abs(table[total]) ** 2, np.abs(column) ** 2)
    if "onoise_spectrum" not in table or not spectra:
        raise EstimateFailed("the noise run holds no generator spectra")
    summed = sum(total for total, _ in spectra.values())
    expected = np.abs(table["onoise_spectrum"]) ** 2
    if not np.allclose(summed, expected, rtol=0.02, atol=0.0):
        raise EstimateFailed("the generators' spectra do not add up to the output's")
    return spectra


def noise_run(folder, band, fine, aux, states, name="dco_noise_frozen"):
    """Noise current into each held node at each frozen state, the kicked node's capacitance and the DAC's LSB current.

    Every ring node and the tail are held by a source, with a 0 V sense
    source whose current an H element turns into the output. The next
    stages are bench capacitors, because they load the ring through gates
    only. The default solver is used because KLU breaks .noise.
    Returns {"frequency", "spectra": [{node: {device: (total, flicker)}}],
    "capacitance": [F], "lsb_a"}."""
    folder = Path(folder)
    other = fine + GAIN_STEP if fine + GAIN_STEP < dco_lib.FINES else fine - GAIN_STEP
    lines = dco_lib.fixture(codes=(band, fine, aux), next_stages="bench")
    for node in HELD_NODES:
        drive = 1 if node == KICKED_NODE else 0
        lines += (f"Vhold_{node} hold_{node} 0 dc {states[0][node]:.6f} ac {drive}\n"
                  f"Vsense_{node} hold_{node} {_node(node)} 0\n"
                  f"Hsense_{node} sense_{node} 0 Vsense_{node} 1\n")

    # read the DAC's LSB current
    control = ["set num_threads=1", "set filetype=binary", "op", "let tail_first = i(vsense_tail)",
               'echo "tail_first = $&tail_first"']
    control += dco_lib.code_lines(band, other, aux)
    control += ["op", "let tail_other = i(vsense_tail)", 'echo "tail_other = $&tail_other"']
    control += dco_lib.code_lines(band, fine, aux)

    # read capacitance and noise per state
    for index, state in enumerate(states):
        control += [f"alter vhold_{node} dc = {state[node]:.6f}" for node in HELD_NODES]
        control += [f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                    f"let capacitance = imag(i(vsense_{KICKED_NODE})) / (2 * pi * {CAPACITANCE_HZ:g})",
                    f'echo "capacitance_{index} = $&capacitance"', "destroy all"]
        for node in HELD_NODES:
            control += [f"noise v(sense_{node}) vhold_{KICKED_NODE} dec {NOISE_PER_DECADE} "
                        f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
                        "setplot noise1", f"write {name}_{index}_{node}.raw", "destroy all"]
    # clear stale spectra, then run
    for stale in folder.glob(f"{name}_*.raw"):
        stale.unlink()
    values = ngspice_run.run(name, dco_lib.deck(lines, "", control), folder=folder)

    result = {"spectra": [], "capacitance": []}
    for index in range(len(states)):
        key = f"capacitance_{index}"
        if key not in values or not math.isfinite(values[key]):
            raise EstimateFailed(f"{name}: no {key}")
        result["capacitance"].append(abs(values[key]))
        found = {}
        for node in HELD_NODES:
            # Delete each spectra file once read, since together they take about 20 MB.
            path = folder / f"{name}_{index}_{node}.raw"
            table = read_raw(path)
            path.unlink()
            if "frequency" not in result:
                result["frequency"] = np.real(table["frequency"])
            elif not np.allclose(np.real(table["frequency"]), result["frequency"]):
                raise EstimateFailed(f"{name}: the noise runs differ in frequency")
            found[node] = device_spectra(table)
        result["spectra"].append(found)
    for key in ("tail_first", "tail_other"):
        if key not in values or not math.isfinite(values[key]):
            raise EstimateFailed(f"{name}: no {key}")
    result["lsb_a"] = (values["tail_other"] - values["tail_first"]) / (other - fine)
    return result


# impulse sensitivity

def periodic_interpolate(phases, values, at):
    """Linear interpolation of samples over one cycle, wrapping at the ends."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, np.concatenate([values[-1:], values, values[:1]]))


def sensitivity(shifts, charge, period_s):
    """Phase change per charge (rad/C) of each kick, from its edge shift (s)."""
    if not charge > 0 or not period_s > 0:
        raise EstimateFailed("the kick charge and the period must be positive")
    return -2 * math.pi * np.asarray(shifts, dtype=float) / period_s / charge


def isf_summary(phases, values, points=1000):
    """rms and mean over the cycle of samples taken at phases.

    Fewer than MINIMUM_KICKS samples, or a gap of over MAXIMUM_GAP cycles
    between neighbouring phases, fail."""
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if len(ordered) < MINIMUM_KICKS or not (np.all(np.isfinite(ordered)) and np.all(np.isfinite(values))):
        raise EstimateFailed(f"{len(ordered)} kicks are too few for an ISF, or a value is not finite")
    gap = np.max(np.diff(np.concatenate([ordered, ordered[:1] + 1])))
    if gap > MAXIMUM_GAP:
        raise EstimateFailed(f"the kicks leave {gap:.2f} of a cycle unsampled")
    grid = (np.arange(points) + 0.5) / points
    curve = periodic_interpolate(phases, values, grid)
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def node_delays(record, start, end, nodes=dco_lib.RING_NODES):
    """Phase (cycles, 0 to 1) of each node's rising mid-swing crossing after start.

    The search spans the cycle before too, so a crossing next to start is
    found on one side or the other."""
    period = end - start
    chosen = (record["time"] >= start - period) & (record["time"] <= end)
    time = record["time"][chosen]
    delays = {}
    for node in nodes:
        wave = record[node][chosen]
        middle = (wave.min() + wave.max()) / 2
        rises = np.nonzero((wave[:-1] <= middle) & (wave[1:] > middle))[0]
        if len(rises) == 0:
            raise EstimateFailed(f"{node} never rises through its mid-swing in the quiet cycles")
        last = rises[-1]
        crossing = time[last] + (middle - wave[last]) * (time[last + 1] - time[last]) / (wave[last + 1] - wave[last])
        delays[node] = ((crossing - start) / period) % 1.0
    return delays


# frequency noise

def ring_frequency_noise(spectra, gains, frequency):
    """Frequency-noise PSD (Hz^2/Hz) at each frequency from the ring nodes' noise currents.

    spectra is [{node: {device: (total, flicker)}}] at evenly spread frozen
    points and gains[node] the phase change per charge (rad/C) of that node
    at each point. The white part, read at the top frequency, is weighted
    by the square of the gain over the cycle, and each generator's flicker
    by the gain's mean, weighted by that generator's own amplitude through
    the cycle. Generators are taken as independent of one another."""
    white = 0.0
    flicker = np.zeros(len(frequency))
    nodes = gains.keys()
    for node in nodes:
        gain = np.asarray(gains[node], dtype=float)
        devices = spectra[0][node].keys()
        for device in devices:
            total = np.array([point[node][device][0] for point in spectra])
            slow = np.array([point[node][device][1] for point in spectra])
            white += np.mean(gain ** 2 * np.clip(total[:, -1] - slow[:, -1], 0, None))
            flicker += np.mean(gain[:, None] * np.sqrt(slow), axis=0) ** 2
    return (white + flicker) / (4 * math.pi ** 2)


def tail_groups(spectra):
    """Noise current (A^2/Hz) into the held tail by group, averaged over the frozen points.

    The ring's own devices are left out here, because their noise is
    counted at the ring nodes."""
    groups = {}
    for point in spectra:
        for device, (total, _) in point["tail"].items():
            if RING_DEVICE.search("." + device + "."):
                continue
            group = next((label for label, pattern in TAIL_GROUPS if pattern.search(device)), "other")
            groups[group] = groups.get(group, 0) + total / len(spectra)
    return groups


def log_interpolate(frequency, psd, at):
    """psd read at the frequencies at, interpolated in log frequency and log level.

    The spectrum between the analysis points is taken as this line, and a
    frequency outside the points fails."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    at = np.asarray(at, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or len(frequency) < 2:
        raise EstimateFailed("frequency and PSD differ in shape, or hold under two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))) or np.any(np.diff(frequency) <= 0):
        raise EstimateFailed("the PSD holds a value that is not finite, or its frequencies do not rise")
    if np.any(psd <= 0) or np.any(frequency <= 0):
        raise EstimateFailed("the PSD must be positive at positive frequencies")
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise EstimateFailed(f"{at.min():g} to {at.max():g} Hz leaves the spectrum's "
                             f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(psd)))


def source_corners(sources=GENERATOR_SOURCES, low=GENERATOR_LOW_HZ, high=GENERATOR_HIGH_HZ):
    """Corners (Hz) of the generator's sources, first- and second-order alike, spread evenly in log frequency."""
    return low * (high / low) ** (np.arange(sources) / (sources - 1))


def generator_psd(frequency, white_hz2, corners_hz, variances_hz2, filtered_hz2=()):
    """One-sided S_f (Hz^2/Hz) of white noise plus first- and second-order sources.

    A first-order source of variance s^2 and corner f_k has the PSD
    L_k(f) = (2 s^2 / (pi f_k)) / (1 + (f / f_k)^2). A second-order source
    is such a process through one more first-order stage at f_k, so its PSD
    is L_k(f) / (1 + (f / f_k)^2), with s^2 from filtered_hz2."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.full(frequency.shape, float(white_hz2))
    for index, corner in enumerate(corners_hz):
        shape = (2 / (math.pi * corner)) / (1 + (frequency / corner) ** 2)
        psd = psd + variances_hz2[index] * shape
        if len(filtered_hz2):
            psd = psd + filtered_hz2[index] * shape / (1 + (frequency / corner) ** 2)
    return psd


def nonnegative_least_squares(matrix, target, rounds=200):
    """x >= 0 that minimises |matrix x - target|, by the active-set method of Lawson and Hanson."""
    matrix = np.asarray(matrix, dtype=float)
    target = np.asarray(target, dtype=float)
    columns = matrix.shape[1]
    free = np.zeros(columns, dtype=bool)
    solution = np.zeros(columns)
    tolerance = 1e-10 * max(np.abs(matrix.T @ target).max(), 1e-300)
    for _ in range(rounds):
        slope = matrix.T @ (target - matrix @ solution)
        if free.all() or slope[~free].max() <= tolerance:
            return solution
        free[np.argmax(np.where(free, -np.inf, slope))] = True

        # step back until every free value stays positive
        while True:
            trial = np.zeros(columns)
            trial[free] = np.linalg.lstsq(matrix[:, free], target, rcond=None)[0]
            if np.all(trial[free] > 0):
                solution = trial
                break
            blocked = free & (trial <= 0)
            share = np.min(solution[blocked] / (solution[blocked] - trial[blocked]))
            solution = solution + share * (trial - solution)
            free &= solution > tolerance * 1e-6
            solution[~free] = 0.0
    raise EstimateFailed(f"the generator fit did not settle in {rounds} rounds")


def fit_generator(frequency, psd, low=FIT_LOW_HZ, high=FIT_HIGH_HZ, sources=GENERATOR_SOURCES):
    """White level and source variances whose generator PSD follows psd from low to high.

    The estimate's spectrum is read on a grid of GENERATOR_PER_DECADE points
    a decade by log-log interpolation, and the levels, none below zero,
    minimise the relative error there. Returns {"white_hz2", "corners_hz",
    "variances_hz2", "filtered_hz2", "error_db"}, the last the largest
    difference in dB on that grid, either way."""
    points = int(round(GENERATOR_PER_DECADE * math.log10(high / low))) + 1
    grid = np.geomspace(low, high, points)
    target = log_interpolate(frequency, psd, grid)
    corners = source_corners(sources)
    columns = [np.ones_like(grid)]
    columns += [generator_psd(grid, 0.0, [corner], [1.0]) for corner in corners]
    columns += [generator_psd(grid, 0.0, [corner], [0.0], [1.0]) for corner in corners]
    columns = np.array(columns).T
    relative = columns / target[:, None]
    scale = relative.max(axis=0)
    levels = nonnegative_least_squares(relative / scale, np.ones(points)) / scale
    fitted = columns @ levels
    if not np.all(fitted > 0):
        raise EstimateFailed("the generator fit leaves no noise at some frequency")
    error = 10 * np.log10(fitted / target)
    return {"white_hz2": float(levels[0]), "corners_hz": corners.tolist(),
            "variances_hz2": [float(value) for value in levels[1:sources + 1]],
            "filtered_hz2": [float(value) for value in levels[sources + 1:]], "error_db": float(np.abs(error).max())}


def phase_noise_dbc(frequency, psd, offset_hz=OFFSET_HZ):
    """L(offset) in dBc/Hz of a frequency-noise PSD, read from it at offset_hz."""
    if not offset_hz > 0:
        raise EstimateFailed("the offset must be positive")
    level = float(log_interpolate(frequency, psd, [offset_hz])[0])
    return 10 * math.log10(level / (2 * offset_hz ** 2))


# estimate

def estimate(folder, band=dco_lib.GAIN_BAND, fine=64, aux=dco_lib.AUX_CENTRE):
    """The DCO's frequency noise at one code, from kicks and frozen-cycle noise at the corner signoff passes in.

    Returns {"carrier_hz", "spectrum" (S_f by source at the analysis
    frequencies, one-sided), the generator that follows its total
    ("white_hz2", "corners_hz", "variances_hz2", "filtered_hz2", "fit_error_db"),
    "pn_1mhz_dbc" (read from the spectrum), "isf_rms", "isf_dc" (of the
    kicked node, per q_max), "cpu_min"}, with the figures behind them
    ("gain_hz", "lsb_a", "capacitance_f", "swing_v", "kick_share",
    "fit_residual_s")."""
    dco_lib.check_code(band, fine, aux)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spent = ngspice_run.cpu_minutes()

    # find carrier, gain and state
    say(f"dco noise: frequency run at band {band}, fine {fine}, aux {aux}")
    lead = frequency_run(folder, band, fine, aux)
    period = lead["period_s"]
    say(f"dco noise: {lead['carrier_hz'] / 1e9:.5f} GHz, {lead['gain_hz'] / 1e6:.4f} MHz per LSB, "
        f"{(ngspice_run.cpu_minutes() - spent) * 60:.1f} CPU s so far")

    # kick one node, read phase changes
    say(f"dco noise: {KICKS} kicks into {KICKED_NODE} at {STEPS_PER_CYCLE} steps a cycle")
    record = kick_run(folder, band, fine, aux, lead)
    edges, rises = crossings(record["time"], record["vd"])
    shifts, residual = kick_shifts(edges, rises, record["kicks"], period)
    phases = kick_phases(edges, rises, record["kicks"], period)
    gains = sensitivity(shifts, record["charge"], period)
    if not residual < RESIDUAL_SHARE * np.sqrt(np.mean(shifts ** 2)):
        raise EstimateFailed(f"the edge fit leaves {residual * 1e15:.1f} fs rms, too much against the kicks' shifts")
    say(f"dco noise: edge fit leaves {residual * 1e15:.2f} fs rms, largest shift {np.abs(shifts).max() * 1e15:.0f} fs, "
        f"{(ngspice_run.cpu_minutes() - spent) * 60:.1f} CPU s so far")

    # freeze the quiet cycle
    start, end = quiet_cycle(record["kicks"], edges, rises)
    states = frozen_states(record, start, end)
    delays = node_delays(record, start, end)
    say(f"dco noise: noise at {len(states)} frozen points of the quiet cycle")
    frozen = noise_run(folder, band, fine, aux, states)
    frequency = frozen["frequency"]

    # normalise the ISF by q_max
    chosen = (record["time"] >= start) & (record["time"] <= end)
    swing = float(np.ptp(record[KICKED_NODE][chosen]))
    capacitance = float(np.mean(frozen["capacitance"]))
    charge_max = capacitance * swing
    isf_rms, isf_dc = isf_summary(phases, gains * charge_max)
    say(f"dco noise: C_node {capacitance * 1e15:.1f} fF, swing {swing:.3f} V, kick {record['charge'] / charge_max:.2%} "
        f"of q_max, ISF rms {isf_rms:.3f}, mean {isf_dc:.3f}")

    # weight node noise by shifted ISFs
    points = np.arange(len(states)) / len(states)
    node_gains = {node: periodic_interpolate(phases, gains, points - (delays[node] - delays[KICKED_NODE]))
                  for node in dco_lib.RING_NODES}
    parts = {"ring": ring_frequency_noise(frozen["spectra"], node_gains, frequency)}

    # convert tail noise through the DAC's gain
    if not frozen["lsb_a"] > 0:
        raise EstimateFailed(f"the DAC's LSB current {frozen['lsb_a']:.4g} A is not positive")
    per_amp = lead["gain_hz"] / frozen["lsb_a"]
    for group, current in tail_groups(frozen["spectra"]).items():
        parts[group] = per_amp ** 2 * current
    total = sum(parts.values())

    # fit the generator to the total
    for label, psd in parts.items():
        say(f"dco noise: {label}: L(1 MHz) {phase_noise_dbc(frequency, np.maximum(psd, 1e-300)):.1f} dBc/Hz")
    generator = fit_generator(frequency, total)
    say(f"dco noise: white noise and first- and second-order sources at {len(generator['corners_hz'])} corners "
        f"follow the spectrum within {generator['error_db']:.2f} dB from {FIT_LOW_HZ / 1e3:g} kHz to "
        f"{FIT_HIGH_HZ / 1e6:g} MHz")
    result = {"carrier_hz": lead["carrier_hz"], "white_hz2": generator["white_hz2"],
              "corners_hz": generator["corners_hz"], "variances_hz2": generator["variances_hz2"],
              "filtered_hz2": generator["filtered_hz2"], "fit_error_db": generator["error_db"],
              "pn_1mhz_dbc": phase_noise_dbc(frequency, total), "isf_rms": isf_rms, "isf_dc": isf_dc,
              "gain_hz": lead["gain_hz"], "lsb_a": frozen["lsb_a"],
              "capacitance_f": capacitance, "swing_v": swing, "kick_share": record["charge"] / charge_max,
              "fit_residual_s": residual,
              "spectrum": {"frequency_hz": frequency.tolist(),
                           "frequency_noise_hz2": {label: psd.tolist() for label, psd in parts.items()}}}
    result["cpu_min"] = ngspice_run.cpu_minutes() - spent
    say(f"dco noise: L(1 MHz) {result['pn_1mhz_dbc']:.1f} dBc/Hz (estimate), {result['cpu_min']:.2f} CPU minutes")
    return result
