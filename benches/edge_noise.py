# Edge jitter of the clock paths
import json
import math
import resource
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402
from loop_measure import MeasurementError, crossings, read_table  # noqa: E402
from ngspice_run import SimulationFailed, say  # noqa: E402

# noise sweep, integration limit in poles, and the loop's band
SWEEP = (1e6, 1e12, 4)
POLE_SPAN = 10.0
FLICKER_BAND = (10e3, 2.6e6)
PRESCALER_INPUT_HZ = 1.05e9

# A loop gain of 10 leaves the node within about 15 mV of vdd/2, where the stage's gain is still
# near its peak. Higher gains make the operating points fall back on gmin stepping, a second each.
LOOP_GAIN = 10

# A stage is one switching node: the loop drives source until node sits at vdd/2, with
# the nodes in held tied to 0 or vdd, and edge is the direction of node in the measured event.
# A stage with a twin takes the twin's noise and has only its own slew measured.
# The nodes in cut are held where the loop left them through the noise run, which cuts the
# feedback of a regenerative stage that would latch at a fixed input.
Stage = namedtuple("Stage", "name source node inverting edge held twin cut")


def stage(name, source, node, edge, held=None, inverting=True, twin=None, cut=()):
    return Stage(name, source, node, inverting, edge, held or {}, twin, tuple(cut))


def flip_flop(prefix, cell, clock_node, slave_input, slave_node, inner_node, output, nand=None, twin=None):
    """The clock-to-q stages of a kit flip-flop: two clock inverters, the slave gate, then the output."""
    inner = f"{cell}.a_27_47#", f"{cell}.a_193_47#"
    clocked = {inner[0]: 0, inner[1]: 1}
    steps = [("clock_bar", clock_node, inner[0], "fall", None),
             ("clock", inner[0], inner[1], "rise", None),
             ("slave", f"{cell}.{slave_input}", f"{cell}.{slave_node}", "rise", clocked),
             ("inner", f"{cell}.{slave_node}", f"{cell}.{inner_node}", "fall", nand),
             ("q", f"{cell}.{inner_node}", output, "rise", None)]
    return [stage(f"{prefix}_{step}", source, node, edge, held, twin=twin and f"{twin}_{step}")
            for step, source, node, edge, held in steps]


# reference buffer, ref_in rising
REFERENCE = [
    stage("schmitt", "ref_in", "xref.schmitt", "fall", cut=("xref.schmitt_p", "xref.schmitt_n")),
    stage("ckr", "xref.schmitt", "ckr", "rise"),
]

# reference side of the TDC, from its fixed and dither delay up to the D pin of the first tap
REFERENCE_DELAY = [stage(f"reference_delay{k}", f"xtdc.refd{k - 1}" if k > 1 else "ckr", f"xtdc.refd{k}",
                         "fall" if k % 2 else "rise") for k in range(1, 9)]
START = REFERENCE_DELAY + flip_flop("pfd_ref", "xtdc.xpfdr", "xtdc.refd8", "a_543_47#", "a_1108_47#", "a_1283_21#",
                                    "xtdc.up", {"xtdc.rstb_pfd": 1}) + [
    stage("arbiter", "xtdc.up", "xtdc.mx1", "fall", {"xtdc.mx2": 1}),
    stage("start_gate", "xtdc.mx1", "xtdc.first", "rise", {"xtdc.mx2": 1}),
    stage("start3", "xtdc.first", "xtdc.start3", "fall"),
    stage("line0", "xtdc.start3", "xtdc.line0", "rise"),
    stage("line1", "xtdc.line0", "xtdc.line1", "fall"),
]

# divider side of the TDC, up to the sampling clocks
# The two PFD flip-flops are one kit cell with equal loads, so the divider side reuses the
# reference side's noise and has its own slews, which follow the clock edges that reach it.
STOP = flip_flop("pfd_div", "xtdc.xpfdd", "ckd", "a_543_47#", "a_1108_47#", "a_1283_21#", "xtdc.dn",
                 {"xtdc.rstb_pfd": 1}, twin="pfd_ref") + [
    stage("dn_inverter", "xtdc.dn", "xtdc.dnb", "fall"),
    stage("dn_buffer", "xtdc.dnb", "xtdc.dn_buf", "rise"),
    stage("stop_gate", "xtdc.dn_buf", "xtdc.stopb", "fall", {"xtdc.up_buf": 1}),
]
SAMPLE_RISE = [
    stage("stop1", "xtdc.stopb", "xtdc.stop1", "rise"),
    stage("stop2", "xtdc.stop1", "xtdc.stop2", "fall"),
    stage("sample_rise", "xtdc.stop2", "xtdc.sample_rise", "rise"),
]
SAMPLE_FALL = [
    stage("stop3", "xtdc.stopb", "xtdc.stop3", "rise"),
    stage("stop4", "xtdc.stop3", "xtdc.stop4", "fall"),
    stage("sample_fall", "xtdc.stop4", "xtdc.sample_fall", "rise"),
]

# retime flip-flop, ckp rising with div_d high
RETIME = flip_flop("retime", "xtdc.xretime", "ckp", "a_466_413#", "a_891_413#", "a_1059_315#", "ckd")

# prescaler output, the input edge that raises ckp
PRESCALER = [
    stage("converter", "xpre.q3p", "xpre.ko", "rise", {"xpre.q3n": "common"}, inverting=False),
    stage("converter_inverter", "xpre.ko", "xpre.c3b", "fall"),
    stage("toggle_clock", "xpre.c3b", "xpre.c3", "rise"),
    stage("slave_gate", "xpre.fa", "xpre.fc", "fall", {"xpre.c3": 1, "xpre.c3b": 0}),
    stage("reset_nor", "xpre.fc", "xpre.fq", "rise"),
    stage("output_driver", "xpre.fq", "xpre.c2", "fall"),
    stage("ckp", "xpre.c2", "ckp", "rise"),
]


def read_spectrum(path, columns=1):
    """Frequency and value columns of a wrdata file of a frequency sweep, checked."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    # skip the line of vector names
    if rows and not rows[0][0][:1].isdigit():
        rows = rows[1:]
    if len(rows) < 10:
        raise MeasurementError(f"{path} holds {len(rows)} points, too few for a spectrum")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{path}: a line that is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != columns + 1:
        raise MeasurementError(f"{path}: {columns + 1} columns expected")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path}: frequencies not rising from above zero")
    if np.any(data[:, 1:] <= 0):
        raise MeasurementError(f"{path}: a value at or below zero")
    return (frequency, *data[:, 1:].T)


def power_law_integral(frequency, value):
    """Integral of value over frequency, each segment taken as a power law between its ends."""
    f0, f1 = frequency[:-1], frequency[1:]
    v0, v1 = value[:-1], value[1:]
    ratio = np.log(f1 / f0)
    exponent = np.log(v1 / v0) / ratio
    near = np.abs(exponent + 1) < 1e-9
    safe = np.where(near, 0.0, exponent + 1)
    general = v0 * f0 / np.where(near, 1.0, safe) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(np.sum(np.where(near, v0 * f0 * ratio, general)))


def pole(frequency, impedance2):
    """Frequency where the output impedance squared first falls to half its low-frequency value."""
    below = np.nonzero(impedance2 <= impedance2[0] / 2)[0]
    if not len(below):
        raise MeasurementError("the output impedance does not fall within the sweep")
    k = below[0]
    if k == 0:
        raise MeasurementError("the output impedance is already falling at the start of the sweep")
    # interpolate in log-log between the two points around the half-power level
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(impedance2[k - 1]), math.log(impedance2[k])
    target = math.log(impedance2[0] / 2)
    return math.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0))


def noise_split(frequency, psd, impedance2):
    """White and flicker parts of a stage's output noise.

    psd is the output voltage noise (V^2/Hz) and impedance2 the squared magnitude of the output
    impedance on the same frequencies. The noise current S_i = psd / impedance2 is fitted as
    white + flicker / f below POLE_SPAN poles, and the white part is integrated over
    white * impedance2 up to POLE_SPAN poles, which holds 94 % of a single pole's noise.

    Returns (white variance V^2, white current A^2/Hz, flicker coefficient A^2, pole Hz)."""
    frequency, psd, impedance2 = (np.asarray(a, dtype=float) for a in (frequency, psd, impedance2))
    if not (len(frequency) == len(psd) == len(impedance2)) or len(frequency) < 10:
        raise MeasurementError("noise and impedance sweeps differ in length or are too short")
    if not (np.all(np.isfinite(psd)) and np.all(np.isfinite(impedance2))):
        raise MeasurementError("noise or impedance holds a value that is not finite")
    if np.any(psd <= 0) or np.any(impedance2 <= 0):
        raise MeasurementError("noise or impedance at or below zero")
    corner = pole(frequency, impedance2)
    stop = POLE_SPAN * corner
    if stop > frequency[-1]:
        raise MeasurementError(f"the sweep ends at {frequency[-1]:.3g} Hz, below {POLE_SPAN:g} poles ({stop:.3g} Hz)")

    # fit the current noise with equal weight on every point
    current = psd / impedance2
    band = frequency <= stop
    design = np.column_stack([1 / current[band], 1 / (frequency[band] * current[band])])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones(band.sum()), rcond=None)
    if flicker < 0:
        white, flicker = float(np.median(current[band])), 0.0
    if not white > 0:
        raise MeasurementError("no white floor in the noise current")

    # integrate the white part up to the stop, the first point from zero
    inside = frequency < stop
    grid = np.append(frequency[inside], stop)
    shape = np.append(impedance2[inside], np.exp(np.interp(math.log(stop), np.log(frequency), np.log(impedance2))))
    variance = white * (impedance2[0] * frequency[0] + power_law_integral(grid, shape))
    return variance, white, flicker, corner


def slew(time, voltage, level, rising, after=0.0, span=0.4):
    """Slope magnitude (V/s) of the first edge through level in the given direction after a time.

    The slope is taken between the crossings of level (1 - span) and level (1 + span) on that edge,
    30 % and 70 % of the swing for level = vdd/2, because a secant over that band depends little on
    where the simulator put its time points."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if len(time) != len(voltage) or len(time) < 3 or not np.all(np.isfinite(voltage)):
        raise MeasurementError("waveform empty, uneven or not finite")
    direction = "rising" if rising else "falling"
    middle = crossings(time, voltage, level, rising)
    middle = middle[middle > after]
    if not len(middle):
        raise MeasurementError(f"no {direction} crossing of {level:.3g} V after {after:.3g} s")

    # take the band's crossings next to the middle one
    low, high = level * (1 - span), level * (1 + span)
    first = crossings(time, voltage, low if rising else high, rising)
    last = crossings(time, voltage, high if rising else low, rising)
    first, last = first[first <= middle[0]], last[last >= middle[0]]
    if not len(first) or not len(last):
        raise MeasurementError(f"the {direction} edge at {middle[0]:.4g} s does not cross {low:.3g} to {high:.3g} V")
    duration = last[0] - first[-1]
    if not duration > 0:
        raise MeasurementError(f"the {direction} edge at {middle[0]:.4g} s has no duration")
    return (high - low) / duration


def edge_jitter(variance, slope):
    """rms time error of an edge from the white voltage noise variance at its node and its slew."""
    if not (math.isfinite(variance) and variance > 0):
        raise MeasurementError(f"noise variance {variance} is not a positive number")
    if not (math.isfinite(slope) and slope > 0):
        raise MeasurementError(f"slew {slope} is not a positive number")
    return math.sqrt(variance) / slope


def stage_network(index, item, vdd):
    """Loop, ties and probe of one stage, disconnected through 1e15 ohm until the stage is run.

    The ties are 1 ohm when on, because stiffer ties slow every operating point of the deck.
    The loop sets the source through 1 ohm so that the node sits near vdd/2, and its gain stays at
    zero until the stage is run, because a loop that follows its node even while untied slows every
    operating point. Once the source is held, the 1 ohm is the source's whole impedance in the noise
    run, which is 2 ohm, so no capacitor is needed, whose charge would also stall ngspice's transient
    operating point."""
    lines = [f"Vcentre{index} centre{index} 0 {vdd / 2}",
             f"Vgain{index} gain{index} 0 0",
             f"Bloop{index} loopin{index} 0 v = v(centre{index}) + v(gain{index}) * (v({item.node}) - v(mid))",
             f"Rloop{index} loopin{index} tie{index} 1",
             f"Rtie{index} tie{index} {item.source} 1e15",
             f"Iprobe{index} 0 {item.node} dc 0 ac 1"]
    for k, node in enumerate(item.cut):
        lines += [f"Vcut{index}_{k} cut{index}_{k} 0 {vdd / 2}", f"Rcut{index}_{k} cut{index}_{k} {node} 1e15"]
    for k, (node, level) in enumerate(item.held.items()):
        lines += [f"Vheld{index}_{k} held{index}_{k} 0 {level * vdd if level in (0, 1) else vdd / 2}",
                  f"Rheld{index}_{k} held{index}_{k} {node} 1e15"]
    return "\n".join(lines) + "\n"


def stage_control(index, item):
    """Control lines: tie the stage, find its threshold, hold it there, write its noise, untie it.

    The loop finds the threshold, and the noise run then holds the source where the loop left it,
    because an operating point with the loop closed can converge to another state. The same
    operating point then solves the noise run, since every input of the stage is held.
    The noise is referred to a current source on the node, so the ratio of output to input
    noise is the node's impedance. A held level that is a name, and the loop's centre then too,
    is taken from that control variable.

    Stages are run one at a time, because a second stage held at its threshold changes the first
    one's load (a transmission gate half on, a flip-flop's input at its threshold), which moved
    some stages' jitter by 20 to 50 %."""
    sweep = f"dec {SWEEP[2]} {SWEEP[0]:g} {SWEEP[1]:g}"
    ties = [f"rtie{index}"] + [f"rheld{index}_{k}" for k in range(len(item.held))]
    cuts = [f"rcut{index}_{k}" for k in range(len(item.cut))]
    gain = LOOP_GAIN if item.inverting else -LOOP_GAIN
    lines = [f"alter {tie} = 1" for tie in ties] + [f"alter vgain{index} dc = {gain:.6g}"]
    for k, level in enumerate(item.held.values()):
        if level not in (0, 1):
            lines += [f"alter vheld{index}_{k} dc = ${level}", f"alter vcentre{index} dc = ${level}"]

    # find the threshold
    lines += ["op",
              f"let stage{index}_node = v({item.node})",
              f"let stage{index}_source = v({item.source})",
              f"let stage{index}_drive = v(loopin{index})",
              f'echo "stage{index}_node = $&stage{index}_node"',
              f'echo "stage{index}_source = $&stage{index}_source"']
    for k, node in enumerate(item.cut):
        lines += [f"let cut_level = v({node})", f"alter vcut{index}_{k} dc = $&cut_level"]

    # hold it and write the noise
    lines += [f"alter vcentre{index} dc = $&stage{index}_drive", f"alter vgain{index} dc = 0"]
    lines += [f"alter {cut} = 1" for cut in cuts]
    lines += [f"noise v({item.node}) iprobe{index} {sweep}",
              "setplot previous",
              f"wrdata stage{index}_noise.txt onoise_spectrum inoise_spectrum",
              "destroy all"]
    lines += [f"alter {tie} = 1e15" for tie in ties + cuts]
    return "\n".join(lines) + "\n"


def run_stages(name, fixture, transient, stages, folder, prelude=""):
    """One ngspice run: the transient that gives the slews, then the noise of every stage without a twin.

    Returns the printed values and the transient's waveforms."""
    vdd = ngspice_run.corner()["vdd"]
    folder = Path(folder)
    own = [k for k, item in enumerate(stages) if not item.twin]
    network = f"Vmid mid 0 {vdd / 2}\n" + "".join(stage_network(k, stages[k], vdd) for k in own)
    probes = " ".join(sorted({f"v({item.node})" for item in stages}))
    waves = f"{name}_waves.txt"
    # Each operating point starts afresh and most need gmin stepping, at -40 C nearly all, so
    # a direct attempt is cut to 20 iterations from 100, which saves a third of the run.
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"save {probes}", transient, f"wrdata {waves} {probes}", "destroy all", "save all",
               "option itl1=20", prelude]
    control += [stage_control(k, stages[k]) for k in own]
    values = ngspice_run.run(name, fixture + network + "\n".join(control) + "\n.endc\n", folder=folder)
    return values, read_table(folder / waves, probes.split())


def stage_noise(index, item, values, vdd, folder):
    """Checked bias and the split noise of one stage: (variance, white, flicker, pole, impedance squared at DC, source)."""
    node = values.get(f"stage{index}_node", math.nan)
    source = values.get(f"stage{index}_source", math.nan)
    if not abs(node - vdd / 2) < 0.02 * vdd:
        raise SimulationFailed(f"{item.name}: {item.node} held at {node:.4g} V, not at vdd/2")
    if not -0.1 * vdd < source < 1.1 * vdd:
        raise SimulationFailed(f"{item.name}: {item.source} driven to {source:.4g} V to reach the threshold")
    frequency, output, current = read_spectrum(folder / f"stage{index}_noise.txt", 2)
    impedance2 = (output / current) ** 2
    return (*noise_split(frequency, output ** 2, impedance2), float(impedance2[0]), source)


def stage_jitter(noise, slope, vdd):
    """White jitter (s), flicker bound in the loop's band (s) and details of a stage from its noise and slew.

    The window figures are a cross-check. They let the noise build up on the node's own time
    constant only for the edge's duration (vdd / slew), as a node that leaves a rail does, where the
    linearised stage lets it build up for ever. Both are smaller than the linearised figures."""
    variance, white, flicker, corner, impedance2, source = noise
    jitter = edge_jitter(variance, slope)

    # bound the flicker in the loop's band as if the node sat at its threshold throughout
    flicker_jitter = math.sqrt(impedance2 * flicker * math.log(FLICKER_BAND[1] / FLICKER_BAND[0])) / slope

    # cross-check over the edge's duration
    constant = 1 / (2 * math.pi * corner)
    duration = vdd / slope
    window = jitter * math.sqrt(1 - math.exp(-2 * duration / constant))
    flicker_window = flicker_jitter * (1 - math.exp(-duration / constant))
    capacitance = constant / math.sqrt(impedance2)
    detail = {"threshold_v": source, "pole_hz": corner, "white_a2_per_hz": white,
              "noise_mv": math.sqrt(variance) * 1e3, "slew_v_per_ns": slope * 1e-9, "node_ff": capacitance * 1e15,
              "jitter_fs": jitter * 1e15, "window_fs": window * 1e15, "flicker_in_band_fs": flicker_jitter * 1e15,
              "flicker_window_fs": flicker_window * 1e15}
    return jitter, flicker_jitter, detail


def measure(name, fixture, transient, stages, folder, after, prelude=""):
    """Run a deck of stages and return {stage: figures} and {stage: detail}.

    The figures in seconds are the white jitter, the flicker bound, and the two window cross-checks."""
    vdd = ngspice_run.corner()["vdd"]
    spent = _children_seconds()
    values, table = run_stages(name, fixture, transient, stages, folder, prelude)
    say(f"  {name}: ngspice CPU {_children_seconds() - spent:.1f} s")
    noises = {item.name: stage_noise(k, item, values, vdd, Path(folder))
              for k, item in enumerate(stages) if not item.twin}
    start = after(table)
    results, details = {}, {}
    for item in stages:
        slope = slew(table["time"], table[f"v({item.node})".lower()], vdd / 2, item.edge == "rise", start)
        white, flicker, detail = stage_jitter(noises[item.twin or item.name], slope, vdd)
        results[item.name] = (white, flicker, detail["window_fs"] * 1e-15, detail["flicker_window_fs"] * 1e-15)
        details[item.name] = detail
        say(f"  {item.name:20s} {detail['jitter_fs']:6.1f} fs  slew {detail['slew_v_per_ns']:5.1f} V/ns"
            f"  noise {detail['noise_mv']:5.2f} mV  pole {detail['pole_hz'] * 1e-9:5.2f} GHz"
            f"  window {detail['window_fs']:5.1f} fs  flicker bound {detail['flicker_in_band_fs']:6.1f} fs")
    return results, details


def combine(stages, results):
    """Root sum of squares over the stages of each of their figures."""
    return tuple(math.sqrt(sum(results[item.name][k] ** 2 for item in stages)) for k in range(4))


def tdc_edges(folder, retime=True):
    """Jitter of the reference buffer, the TDC's two paths and, when asked, the retime flip-flop.

    Returns ({path: figures}, {stage: detail}), the figures as measure gives them."""
    here = ngspice_run.corner()
    vdd = here["vdd"]
    stages = REFERENCE + START + STOP + SAMPLE_RISE + SAMPLE_FALL + (RETIME if retime else [])
    say(f"edge noise {here['corner']}: TDC and reference buffer, {len(stages)} stages")

    # move the reference edge to 1.5 ns and release rst at 0.6 ns, clear the retime flip-flop on a
    # ckp edge at 0.5 ns with div_d low, then take the reference edge and a ckp edge 1.06 ns later
    # the noise runs take the sources at time zero, which hold rst high and every clock low
    # trtol=1 and a 10 ps step give slews within 5 % of those with a 2 ps step
    reference = 1.5e-9
    clear = 0.5e-9
    period = reference + 1.06e-9 - clear
    transient = (f"alter @vref[pulse] = [ 0 {vdd} {reference:.4g} 200p 200p 9.8n 20n ]\n"
                 f"alter @vrst[pwl] = [ 0 {vdd} 0.6n {vdd} 0.7n 0 ]\n"
                 f"alter @vckp[pulse] = [ 0 {vdd} {clear:.4g} 80p 80p 0.9n {period:.4g} ]\n"
                 f"alter @vdiv[pulse] = [ 0 {vdd} 1n 100p 100p 9.9n 20n ]\n"
                 "option trtol=1\n"
                 f"tran 5p {reference + 2.5e-9:.4g} 0 10p")
    event = reference - 0.5e-9
    results, details = measure("edge_tdc", tdc_lib.fixture(vdd), transient, stages, folder, lambda table: event)
    paths = {"reference": combine(REFERENCE, results), "tdc_start": combine(START, results),
             "tdc_stop": max(combine(STOP + SAMPLE_RISE, results), combine(STOP + SAMPLE_FALL, results))}
    if retime:
        paths["retime"] = combine(RETIME, results)
    return paths, details


def prescaler_fixture(vdd):
    """The prescaler from the bias block, driven at 1.05 GHz, into the retime flip-flop's clock pin."""
    period = 1 / PRESCALER_INPUT_HZ
    release = 2.5 * period
    width = period / 2 - 80e-12
    return f"""
Vdd_pre vdd_pre 0 {vdd}
Vpd pd 0 0
Xbias vdd_pre 0 pd nbias pbias vettra_bias
Vinp srcp 0 pulse(0.4 1.4 0 80p 80p {width:.6e} {period:.6e})
Vinn srcn 0 pulse(1.4 0.4 0 80p 80p {width:.6e} {period:.6e})
Rinp srcp ckv_p 200
Rinn srcn ckv_n 200
XMdcc1 vdd_pre ckv_p dcct 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdcc2 vdd_pre ckv_n dcct 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdcc3 dcct nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_ckv_p ckv_p 0 10f
Cwire_ckv_n ckv_n 0 10f
Ven en 0 {vdd}
Vmc mc 0 0
* rst is low at time zero for the noise runs, and high from 20 ps until the release
Vrst rst 0 pwl(0 0 20p {vdd} {release - 50e-12:.6e} {vdd} {release + 50e-12:.6e} 0)
Xpre vdd_pre 0 en rst nbias ckv_p ckv_n mc ckp vettra_prescaler
Xretime ckp 0 0 0 vdd_pre vdd_pre retq sky130_fd_sc_hd__dfxtp_1
Cwire_ckp ckp 0 10f
Cwire_retq retq 0 2f
"""


def prescaler_edges(folder):
    """Jitter of the prescaler's rising ckp edge. Returns ({"prescaler": figures}, {stage: detail})."""
    here = ngspice_run.corner()
    vdd = here["vdd"]
    say(f"edge noise {here['corner']}: prescaler, {len(PRESCALER)} stages")
    period = 1 / PRESCALER_INPUT_HZ
    stop = 17.5 * period
    transient = f"option trtol=1\ntran 5p {stop:.6e} 0 10p"

    # find the common level of q3 in a plain operating point, for the converter's other input
    prelude = "op\nlet common = (v(xpre.q3p) + v(xpre.q3n)) / 2\nset common = $&common\ndestroy all"

    def event(table):
        rises = crossings(table["time"], table["v(ckp)"], vdd / 2)
        rises = rises[rises < stop - 0.5e-9]
        if not len(rises):
            raise MeasurementError("ckp never rises in the prescaler's transient")
        return rises[-1] - 1.5e-9

    results, details = measure("edge_prescaler", prescaler_fixture(vdd), transient, PRESCALER, folder, event, prelude)
    return {"prescaler": combine(PRESCALER, results)}, details


def estimate(folder):
    """White jitter of each edge source at the corner that signoff passes in, in seconds rms.

    Every stage is taken from .noise at its threshold, integrated to ten times its pole, over its
    slew from a transient. The flicker and the window cross-checks go to edge_noise.json in folder."""
    started = _own_seconds()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tdc, tdc_details = tdc_edges(folder)
    prescaler, prescaler_details = prescaler_edges(folder)
    paths = {**tdc, **prescaler}
    method = {
        "reference_s": "estimate: the output inverter of vettra_refbuf from .noise, and its Schmitt stage from "
                       ".noise with the stack's inner nodes held at the threshold, which cuts its feedback",
        "tdc_start_s": "noise: the PFD flip-flop on ckr (kit dfrtp_1 in five stages, its slave gate linearised on), "
                       "the arbiter, the start gate, two drivers and the first line stage",
        "tdc_stop_s": "noise: the PFD flip-flop on ckd (the same cell's noise, its own slews), two buffers, "
                      "the stop gate and the slower of the two sampling clock chains",
        "retime_s": "noise: kit dfxtp_1 from clock to q in five stages, its slave gate linearised on",
        "prescaler_s": "noise: the CML-to-CMOS converter, its two inverters, the toggle's slave gate "
                       "(linearised on), the reset NOR and the two output inverters",
    }
    names = ("reference", "tdc_start", "tdc_stop", "retime", "prescaler")
    result = {f"{name}_s": paths[name][0] for name in names}
    result["method"] = method
    result["cpu_min"] = (_own_seconds() - started) / 60

    # record the cross-checks beside the white figures
    figures = ("white_s", "flicker_bound_s", "white_window_s", "flicker_window_s")
    record = {figure: {f"{name}_s": paths[name][k] for name in names} for k, figure in enumerate(figures)}
    record["flicker_band_hz"] = list(FLICKER_BAND)
    record["stages"] = {**tdc_details, **prescaler_details}
    (folder / "edge_noise.json").write_text(json.dumps(record, indent=1))
    say("edge noise: " + ", ".join(f"{name} {paths[name][0] * 1e15:.0f} fs" for name in names)
        + f", {result['cpu_min']:.2f} CPU minutes")
    return result


def _own_seconds():
    """CPU seconds of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _children_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime
