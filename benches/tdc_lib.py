# TDC measurements shared by the tdc and loop benches
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
from loop_measure import crossings  # noqa: E402

REFERENCE_PERIOD = 20e-9
FIRST_EDGE = 3e-9
TAPS = 16
FULL_SCALE = 2 * TAPS + 1
DITHER_STATES = 4

# The logic's decode counts e in quarter LSBs and shifts it by eight LSB, so
# that it crosses zero between 7 and 8 stages on the divider-first side.
QUARTER_SHIFT = 32
QUARTER_SCALE = 66

# The reference's fixed delay puts the divider edge about this many stages
# ahead of the PFD's coincidence in lock, which sweeps start from.
LOCK_TAU = 7.6

# With the default truncation tolerance a threshold moves by up to 0.15 tau
# from run to run, so sweeps tighten it at about twice the CPU time.
ACCURACY = "option trtol=1\n"


def fixture(vdd):
    """Sources, the two blocks and their supplies. The ckp, div_d and dither sources are set by the control script."""
    return f"""
* the default charge tolerance lets edges on fF nodes move by tens of ps, so it is tightened
.options chgtol=1e-15
Vdd_tdc vdd_tdc 0 {vdd}
Vdd_ref vdd_ref 0 {vdd}
Vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE} 200p 200p 9.8n 20n)
Rref ref_src ref_in 50
Xref vdd_ref 0 ref_in ckr vettra_refbuf
Vckp ckp_src 0 pulse(0 {vdd} 4n 80p 80p 4.9n 10n)
Rckp ckp_src ckp 200
Vdiv div_src 0 pulse(0 {vdd} 14n 100p 100p 9.9n 20n)
Rdiv div_src div_d 200
Vrst rst_src 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
Rrst rst_src rst 200
Vdith0 dith0 0 0
Vdith1 dith1 0 0
Xtdc vdd_tdc 0 rst ckr ckp div_d dith0 dith1 ckd {' '.join(f'therm{k}' for k in range(TAPS))} lead pend vettra_tdc
"""


def clock_sources(vdd, offset, step):
    """Control lines that put ckp's measured edge of cycle k at offset + (k - 1) step after the reference source.

    offset and step are control-script expressions in seconds. ckp runs at two edges a reference cycle, so
    its period carries half the step. div_d is high around every second ckp edge, from 0.5 ns after the
    edge before it to 0.5 ns after it, as the logic drives it."""
    return f"""let half_period = {REFERENCE_PERIOD / 2} + ({step}) / 2
let ckp_delay = {FIRST_EDGE + 100e-12 - 40e-12} + ({offset}) - ({step})
let ckp_width = half_period / 2 - 80e-12
let div_delay = ckp_delay + half_period + 0.45e-9
let div_width = half_period - 100e-12
let div_period = 2 * half_period
alter @vckp[pulse] = [ 0 {vdd} $&ckp_delay 80p 80p $&ckp_width $&half_period ]
alter @vdiv[pulse] = [ 0 {vdd} $&div_delay 100p 100p $&div_width $&div_period ]
"""


def calibration(vdd, max_step="100p"):
    """Control lines of the short run: tau from the line and the offset at which up and dn coincide."""
    half = vdd / 2
    return f"""tran 20p 27n 0 {max_step}
meas tran line_start when v(xtdc.line0)={half} rise=1
meas tran line_end when v(xtdc.line16)={half} rise=1
meas tran ref_source when v(ref_src)={half} rise=2
meas tran up_edge when v(xtdc.up)={half} rise=1
meas tran ckp_source when v(ckp_src)={half} rise=3
meas tran dn_edge when v(xtdc.dn)={half} rise=1
meas tran ref_pin when v(ref_in)={half} rise=2
meas tran ckr_edge when v(ckr)={half} rise=2
let refbuf_delay = ckr_edge - ref_pin
echo "refbuf_delay = $&refbuf_delay"
let tau_line = (line_end - line_start) / {TAPS}
let center = (up_edge - ref_source) - (dn_edge - ckp_source)
echo "tau_line = $&tau_line"
echo "center_source = $&center"
"""


def checked(values, name, low, high):
    """A printed value that must exist and lie in a plausible range."""
    if name not in values or not math.isfinite(values[name]) or not low < values[name] < high:
        raise ngspice_run.SimulationFailed(f"{name} missing or out of range: {values.get(name)}")
    return values[name]


def sweep(name, cycles, step_tau, folder=None, max_step="100p"):
    """One ngspice run: the calibration cycle, then cycles offsets step_tau tau apart centred where up and dn coincide.

    max_step bounds the time step between edges, where the edges do not set it.

    Returns the printed values and one row a cycle (see read_cycles)."""
    sources = ""
    if cycles:
        sources = f"let step = {step_tau} * tau_line\n"
        sources += clock_sources(ngspice_run.corner()["vdd"], f"center - {(cycles - 1) / 2} * step", "step")
    return _calibrated_run(name, sources, cycles, folder, max_step)


def sweep_at(name, offsets_tau, folder=None, max_step="100p", states=None, known=None):
    """Like sweep, with one cycle at each of offsets_tau (in tau, never falling) from where up and dn coincide.

    states gives each cycle's dither state (0 to 3, default 0). known = (center, tau_line) from an earlier
    run of the same deck skips the calibration cycle."""
    offsets_tau = [float(offset) for offset in offsets_tau]
    if not offsets_tau or not all(math.isfinite(offset) for offset in offsets_tau):
        raise ngspice_run.SimulationFailed("sweep offsets missing or not finite")
    if any(b < a for a, b in zip(offsets_tau, offsets_tau[1:])):
        raise ngspice_run.SimulationFailed("sweep offsets must not fall")
    vdd = ngspice_run.corner()["vdd"]
    sources = offset_sources(vdd, offsets_tau)
    if states is not None:
        sources += dither_sources(vdd, states, len(offsets_tau))
    return _calibrated_run(name, sources, len(offsets_tau), folder, max_step, known)


def _calibrated_run(name, sources, cycles, folder, max_step, known=None):
    """The calibration cycle, or the known center and tau_line, then the sources' cycles.

    Returns the printed values and the rows."""
    here = ngspice_run.corner()
    vdd = here["vdd"]
    folder = Path(folder or here["dir"])
    data = f"{name}.txt"
    control = ".control\nset num_threads=1\n" + ACCURACY
    if known:
        center, tau_line = (float(value) for value in known)
        control += f"let center = {center:.12g}\nlet tau_line = {tau_line:.12g}\n"
        control += f'echo "tau_line = {tau_line:.12g}"\necho "center_source = {center:.12g}"\n'
    else:
        control += clock_sources(vdd, "1e-9", "0") + calibration(vdd, max_step)
    if cycles:
        control += sources + "destroy all\n" + sweep_lines(vdd, cycles, data, max_step)
    values = ngspice_run.run(name, fixture(vdd) + control + ".endc\n", standard_cells=True, folder=folder)
    checked(values, "tau_line", 5e-12, 100e-12)
    checked(values, "center_source", -3e-9, 3e-9)
    rows = read_cycles(folder / data, vdd, cycles) if cycles else []
    return values, rows


def dither_sources(vdd, states, cycles):
    """Control lines that set dith0 and dith1 to states[k - 1] for measured cycle k.

    Each state is applied 0.5 ns after the falling reference edge before its cycle, as the logic
    changes the dither on the falling ckr edge, and the first holds from time zero."""
    states = [int(state) for state in states]
    if len(states) != cycles or any(not 0 <= state < DITHER_STATES for state in states):
        raise ngspice_run.SimulationFailed(f"{cycles} dither states from 0 to {DITHER_STATES - 1} expected: {states}")
    lines = []
    for bit in (0, 1):
        levels = [vdd if (state >> bit) & 1 else 0.0 for state in states]
        points = [(0.0, levels[0])]
        for k in range(1, cycles):
            change = FIRST_EDGE + k * REFERENCE_PERIOD + REFERENCE_PERIOD / 2 + 0.5e-9
            points += [(change, levels[k - 1]), (change + 100e-12, levels[k])]
        lines.append(f"compose dith{bit}_pwl values " + " ".join(f"{time:.9g} {level:.6g}" for time, level in points))
        lines.append(f"alter @vdith{bit}[pwl] = dith{bit}_pwl")
    return "\n".join(lines) + "\n"


def offset_sources(vdd, offsets_tau):
    """Control lines that turn ckp and div_d into piecewise-linear sources with one measured ckp edge a cycle.

    Cycle k's measured edge sits offsets_tau[k - 1] tau_line from center, and the edges and div_d keep the
    shapes and spacing that clock_sources gives them. Each breakpoint's time is a constant plus center
    times a mask plus tau_line times an offset, because center and tau_line come from the calibration run."""
    rise, width, settle = 80e-12, REFERENCE_PERIOD / 4 - 80e-12, 0.45e-9
    ckp, div = [(0.0, 0.0, 0.0, 0.0)], [(0.0, 0.0, 0.0, 0.0)]
    shifts = [offsets_tau[0], *offsets_tau]
    for k, shift in enumerate(shifts):
        measured = FIRST_EDGE + 100e-12 - 40e-12 + k * REFERENCE_PERIOD
        other = measured + REFERENCE_PERIOD / 2
        for start in (measured, other):
            for at, level in ((0.0, 0.0), (rise, vdd), (rise + width, vdd), (2 * rise + width, 0.0)):
                ckp.append((start + at, level, 1.0, shift))
        if k + 1 < len(shifts):
            following = measured + REFERENCE_PERIOD + settle
            div += [(other + settle, 0.0, 1.0, shift), (other + settle + 100e-12, vdd, 1.0, shift),
                    (following, vdd, 1.0, shifts[k + 1]), (following + 100e-12, 0.0, 1.0, shifts[k + 1])]
    lines = []
    for source, points in (("ckp", ckp), ("div", div)):
        base, mask, scale = [], [], []
        for time, level, moves, shift in points:
            base += [time, level]
            mask += [moves, 0.0]
            scale += [shift, 0.0]
        # bracket negative numbers, which compose would otherwise subtract from the number before
        for label, numbers in (("base", base), ("mask", mask), ("scale", scale)):
            lines.append(f"compose {source}_{label} values " + " ".join(
                f"({value:.9g})" if value < 0 else f"{value:.9g}" for value in numbers))
        lines.append(f"let {source}_pwl = {source}_base + center * {source}_mask + tau_line * {source}_scale")
        # alter by the vector's name, because $& would round each time to six digits (1 ps)
        lines.append(f"alter @v{source}[pwl] = {source}_pwl")
    return "\n".join(lines) + "\n"


def tau(folder=None):
    """Mean stage delay of the line in seconds, from one reference cycle at the corner that signoff passes in."""
    return sweep("tdc_tau", 0, 0, folder)[0]["tau_line"]


def static_offset(folder=None):
    """ref_in-to-ckp delay in seconds at which lead flips, from 13 cycles 0.25 tau apart."""
    return lead_flip(sweep("tdc_offset", 13, 0.25, folder)[1])[0]


def dither_delays(folder=None, repeats=1):
    """Line's mean tau and the reference delay that each dither state adds, from one short run.

    The run holds the divider edge about LOCK_TAU stages ahead, as in lock, and steps the dither through
    its four states repeats times. Returns {"tau_s": tau, "delays_s": [0.0, d1, d2, d3]} in seconds."""
    states = list(range(DITHER_STATES)) * repeats
    _, rows = sweep_at("tdc_dither_delays", [-LOCK_TAU] * len(states), folder=folder, max_step="500p", states=states)
    lines = [row[5] for row in rows]
    if not all(math.isfinite(line) for line in lines):
        raise MeasurementFailed("line delay missing in a dither cycle")
    tau_s = float(np.mean(lines))
    delays = state_delays([row[6] for row in rows], states, tau_s)
    return {"tau_s": tau_s, "delays_s": delays}


def state_delays(reference_delays, states, tau_s, spread_tau=0.1):
    """Mean reference delay of each dither state less that of state 0 (seconds), checked.

    Every state needs a finite delay in at least one cycle, and the cycles of one state must agree
    within spread_tau tau."""
    delays = np.asarray(reference_delays, dtype=float)
    states = np.asarray(states, dtype=int)
    if delays.shape != states.shape or not (math.isfinite(tau_s) and tau_s > 0):
        raise MeasurementFailed("one reference delay a cycle and a positive tau are needed")
    means = []
    for state in range(DITHER_STATES):
        these = delays[states == state]
        if not len(these) or not np.all(np.isfinite(these)):
            raise MeasurementFailed(f"no reference delay for dither state {state}")
        if np.ptp(these) > spread_tau * tau_s:
            raise MeasurementFailed(f"dither state {state} repeats its delay only within "
                                    f"{np.ptp(these) / tau_s:.3f} tau")
        means.append(float(np.mean(these)))
    return [0.0] + [mean - means[0] for mean in means[1:]]


def sweep_lines(vdd, cycles, data, max_step="100p"):
    """Control lines of a sweep run: one offset a reference cycle, waveforms written for read_cycles."""
    half = vdd / 2
    stop = FIRST_EDGE + (cycles + 1) * REFERENCE_PERIOD
    code = " + ".join(f"(v(therm{k}) gt {half})" for k in range(TAPS))
    bubbles = " + ".join(f"(v(therm{k + 1}) gt {half}) * (v(therm{k}) lt {half})" for k in range(TAPS - 1))
    return f"""save v(ref_in) v(ckp) v(ckr) v(lead) v(pend) v(xtdc.line0) v(xtdc.line16) v(xtdc.up) i(vdd_tdc) i(vdd_ref) {' '.join(f'v(therm{k})' for k in range(TAPS))}
tran 20p {stop:.6e} 0 {max_step}
let code = {code}
let bubbles = {bubbles}
set wr_singlescale
set wr_vecnames
wrdata {data} v(ref_in) v(ckp) v(ckr) v(lead) v(pend) v(xtdc.line0) v(xtdc.line16) code bubbles v(xtdc.up)
meas tran tdc_current avg i(vdd_tdc) from={FIRST_EDGE + REFERENCE_PERIOD:.6e} to={stop - 2e-9:.6e}
meas tran ref_current avg i(vdd_ref) from={FIRST_EDGE + REFERENCE_PERIOD:.6e} to={stop - 2e-9:.6e}
echo "tdc_current = $&tdc_current"
echo "ref_current = $&ref_current"
"""


def read_cycles(path, vdd, cycles):
    """One row a measured cycle: pin offset (ckp minus ref_in), stages passed, lead, pend, bubbles, line delay,
    and the reference delay from ckr to the PFD's up."""
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    ref_in, ckp, ckr, lead, pend, line0, line16, code, bubbles, up = data[:, 1:11].T
    half = vdd / 2
    ref_edges = crossings(time, ref_in, half)
    ckp_edges = crossings(time, ckp, half)
    ckr_edges = crossings(time, ckr, half)
    ckr_falls = crossings(time, ckr, half, rising=False)
    up_edges = crossings(time, up, half)
    starts = crossings(time, line0, half)
    ends = crossings(time, line16, half)
    rows = []
    for k in range(1, min(cycles + 1, len(ref_edges))):
        reference = ref_edges[k]
        measured = ckp_edges[np.argmin(abs(ckp_edges - reference))]
        sample = ckr_falls[(ckr_falls > reference)][0]
        at = np.searchsorted(time, sample)
        start = starts[(starts > reference - 2e-9) & (starts < reference + 3e-9)]
        end = ends[(ends > reference - 2e-9) & (ends < reference + 5e-9)]
        line = (end[0] - start[0]) / TAPS if len(start) and len(end) else math.nan
        clock = ckr_edges[(ckr_edges > reference)][:1]
        pfd = up_edges[(up_edges > clock[0]) & (up_edges < clock[0] + 3e-9)][:1] if len(clock) else []
        delay = pfd[0] - clock[0] if len(pfd) else math.nan
        rows.append((measured - reference, round(code[at]), lead[at] > half, pend[at] > half,
                     round(bubbles[at]), line, delay))
    if len(rows) != cycles:
        raise ngspice_run.SimulationFailed(f"{len(rows)} cycles found, {cycles} expected")
    return rows


def decode(stages, lead, pend, dither=0):
    """The logic's error in quarter LSBs: clamp(2 s (2m + 1) + 32 + dither, -66, 66), full scale with pend or m = 16."""
    sign = 1 if lead else -1
    if pend or stages >= TAPS:
        return sign * QUARTER_SCALE
    return max(-QUARTER_SCALE, min(QUARTER_SCALE, 2 * sign * (2 * stages + 1) + QUARTER_SHIFT + dither))


def refine_offsets(offsets, codes, pairs, points=3):
    """Offsets that split the brackets of the given code changes into points + 1 equal parts.

    offsets must rise and codes must not fall. pairs lists (below, above) codes of neighbouring rows;
    each must occur exactly once."""
    offsets, codes = np.asarray(offsets, dtype=float), np.asarray(codes)
    if offsets.shape != codes.shape or np.any(np.diff(offsets) <= 0):
        raise MeasurementFailed("refining needs rising offsets, one code each")
    found = []
    for below, above in pairs:
        steps = [k for k in range(len(codes) - 1) if codes[k] == below and codes[k + 1] == above]
        if len(steps) != 1:
            raise MeasurementFailed(f"the code steps from {below} to {above} {len(steps)} times, not once")
        low, high = offsets[steps[0]], offsets[steps[0] + 1]
        found += [low + (high - low) * j / (points + 1) for j in range(1, points + 1)]
    return sorted(found)


def lead_flip(rows):
    """Offset at which lead goes from 0 to 1 (midpoint of the two cycles), and the row index after it."""
    leads = [bool(row[2]) for row in rows]
    flips = [k for k in range(1, len(rows)) if leads[k] != leads[k - 1]]
    if len(flips) != 1 or not leads[flips[0]]:
        raise ngspice_run.SimulationFailed(f"lead does not flip once from 0 to 1: {''.join('1' if x else '0' for x in leads)}")
    k = flips[0]
    return (rows[k - 1][0] + rows[k][0]) / 2, k


class MeasurementFailed(ngspice_run.SimulationFailed):
    pass


def transfer(offsets, codes):
    """Offsets and codes of a sweep as arrays, checked: rising finite offsets, odd codes within full scale."""
    offsets = np.asarray(offsets, dtype=float)
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementFailed(f"codes unreadable: {error}") from None
    if offsets.ndim != 1 or offsets.shape != codes.shape or len(offsets) < 2:
        raise MeasurementFailed("a transfer needs at least two offsets, each with one code")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise MeasurementFailed("a transfer holds a non-finite value")
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementFailed("transfer offsets do not rise")
    if np.any(codes != np.round(codes)) or np.any(codes % 2 != 1) or np.any(np.abs(codes) > FULL_SCALE):
        raise MeasurementFailed(f"a code is not odd within +/-{FULL_SCALE}: {codes.tolist()}")
    return offsets, codes.astype(int)


def monotonic(offsets, codes):
    """1 when the code never falls as the offset rises, else 0."""
    _, codes = transfer(offsets, codes)
    return int(np.all(np.diff(codes) >= 0))


def bins(offsets, codes):
    """(code, width) of every bin that lies wholly inside the sweep, in offset units, in rising order.

    An edge sits midway between the two offsets on either side of it. A code that the sweep steps over
    is a bin of width zero. The first and last codes run past the sweep and are left out."""
    offsets, codes = transfer(offsets, codes)
    if np.any(np.diff(codes) < 0):
        raise MeasurementFailed("the code falls as the offset rises, so its bins are undefined")
    steps = np.nonzero(np.diff(codes))[0]
    found = []
    for previous, step in zip(steps, steps[1:]):
        low = (offsets[previous] + offsets[previous + 1]) / 2
        high = (offsets[step] + offsets[step + 1]) / 2
        found.append((int(codes[step]), float(high - low)))
    for step in steps:
        found += [(int(code), 0.0) for code in range(codes[step] + 2, codes[step + 1], 2)]
    return sorted(found)


def bin_extremes(offsets, codes, tau):
    """Widest and narrowest whole bin of the sweep, in tau."""
    if not (np.isfinite(tau) and tau > 0):
        raise MeasurementFailed(f"tau must be positive, not {tau}")
    widths = [width for _, width in bins(offsets, codes)]
    if not widths:
        raise MeasurementFailed("no whole bin inside the sweep")
    return max(widths) / tau, min(widths) / tau


def reach(offsets, flip, tau):
    """How far the sweep reaches on its shorter side of the zero crossing, in tau."""
    offsets = np.asarray(offsets, dtype=float)
    if not (len(offsets) and np.all(np.isfinite(offsets)) and np.isfinite(flip) and np.isfinite(tau) and tau > 0):
        raise MeasurementFailed("reach needs finite offsets, crossing and tau")
    if not offsets.min() < flip < offsets.max():
        raise MeasurementFailed("the zero crossing lies outside the sweep")
    return float(min(flip - offsets.min(), offsets.max() - flip) / tau)
