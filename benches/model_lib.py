# Vettra model fit, runs and measurements
import math
import re
import resource
import subprocess
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import loop_measure  # noqa: E402
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
MODEL_FILES = ["vettra_model_reference.sv", "vettra_model_dco.sv", "vettra_model_prescaler.sv",
               "vettra_model_tdc.sv", "vettra_model.sv"]
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
FIRST_EDGE_S = 5e-9
TAPS = 16
FULL_SCALE = tdc_lib.QUARTER_SCALE
DITHER_STATES = 4
STATES = {"startup": 0, "search": 1, "acquire": 2, "trim": 3, "track": 4, "failed": 5}
RECORD_FIELDS = ("cycle", "time", "state", "lock", "cal_fail", "dco_en", "band", "fine", "aux", "e",
                 "error_lsb", "phase")
HEADER_KEYS = ("scenario", "ratio", "test_mode", "seed", "map_scale", "noise")
VVP_TROUBLE = re.compile(r"(?im)^\s*(error|fatal|warning)\b")


class ModelError(RuntimeError):
    pass


class LockFailure(ModelError):
    pass


def say(message):
    print(message, file=sys.stderr, flush=True)


def children_cpu_s():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


@contextmanager
def cost(label):
    """Report the CPU minutes of the runs started inside the block."""
    before = children_cpu_s()
    yield
    say(f"model: {label} took {(children_cpu_s() - before) / 60:.2f} CPU-minutes")


# block runs

# Offsets of the TDC sweep in tau from the flip: both sides of the flip, and
# the lock region on the divider-first side, where the loop sits with the
# reference's fixed delay. Each edge is placed within half a step, because a
# line of inverters alternates a fast and a slow stage, so no fit across
# stages holds. A step that divides two stages evenly would see every other
# edge at one phase and miss that alternation.
TDC_STEP_TAU = 0.45
NEAR_FLIP_TAU = tuple(TDC_STEP_TAU * (k - 2.5) for k in range(6))
LOCK_REGION_TAU = tuple(-3.6 - TDC_STEP_TAU * k for k in range(18))[::-1]
TDC_OFFSETS_TAU = LOCK_REGION_TAU + NEAR_FLIP_TAU
# The loop in lock meets the edges near its lock point through the dither and
# its own noise of up to 0.4 tau rms; a bracket of 0.45 tau there would move
# the slope at lock by up to half. Those brackets are split into quarters.
LOCK_BELOW_TAU = 1.5
LOCK_ABOVE_TAU = 1.5
REFINED_PARTS = 4
MAP_CODES = (0, 64, 127)
FULL_BAND_STEPS = 4
FINE_STEPS = ((0, 127), (127, 0))
MAP_CYCLES = 2
PRECISE_CYCLES = 5
BIT_CYCLES = 10
SMALL_BITS = (8, 4, 2, 1, 0)
LARGE_BITS = (127, 64, 32, 16)
START_SETTLED = 1e-3
AUX_CODES = (0, 15)
PRESCALER_SPARE = 1.1
PRESCALER_PROBE_HZ = 1.05e9
PRESCALER_BISECTIONS = 4

# DCO runs
BOOST_START_S = 30e-9
WAKE_AT_S = 5e-9
BAND_SETTLE_S = 1.5e-9
CODE_SETTLE_S = 1.5e-9
GUESS_SHARE = 0.9

# The DCO wakes within 45 ns and starts within 0.16 us at every corner. Each
# start segment runs on long enough to show the settled tail, and a preset
# code is measured once the ring has woken.
WAKE_RUN_S = 0.1e-6
COLD_RUN_S = 0.24e-6
COLD_BAND = dco_lib.GAIN_BAND
PRESET_WAKE_S = 70e-9

# KLU moves the map by under 20 ppm and saves a sixth of the time. Device
# bypass would save more but moves it by several hundred ppm.
DCO_OPTIONS = ".options method=trap klu\n"
STEP_BEFORE_S = 12e-9
STEP_HOLD_S = 36e-9
LAG_AFTER_S = 8e-9

PRESCALER_DECK = """
.param fin=1.05g per={1/fin} trel={2.5*per} tmc={trel+18*per}
.options klu
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nbias pbias vettra_bias

* differential drive through 200 ohm
Vckp srcp 0 pulse(0.4 1.4 0 80p 80p {per/2-80p} {per})
Vckn srcn 0 pulse(1.4 0.4 0 80p 80p {per/2-80p} {per})
Rckp srcp ckv_p 200
Rckn srcn ckv_n 200
Cwire_ckv_p ckv_p 0 10f
Cwire_ckv_n ckv_n 0 10f

* controls with 100 ps edges
Ven en 0 {vdd}
Vrst rst 0 pwl(0 {vdd} {trel-50p} {vdd} {trel+50p} 0)
Vmc mc 0 pwl(0 0 {tmc-50p} 0 {tmc+50p} {vdd})

Xdut vddp 0 en rst nbias ckv_p ckv_n mc ckp vettra_prescaler

* retime flip-flop clock pin and wire
Xretime ckp 0 0 0 vdd vdd retq sky130_fd_sc_hd__dfxtp_1
Cwire_ckp ckp 0 10f
Cwire_retq retq 0 2f
"""
PRESCALER_PERIODS = [10, 10, 11, 11]


def prescaler_periods(table, vdd, frequency):
    """Input cycles in each ckp period after rst release, and the delay of the first ckp edge after its launch edge.

    A prescaler that stops early gives fewer periods, which the caller reads as a wrong division."""
    time = table["time"]
    inputs = transition_times(time, table["v(ckv_p)"] - table["v(ckv_n)"], 0.0, True)
    outputs = transition_times(time, table["v(ckp)"], vdd / 2, True)
    release = 2.5 / frequency
    inputs, outputs = inputs[inputs > release], outputs[outputs > release]
    if not len(outputs) or len(inputs) < 3:
        raise ModelError(f"prescaler probe at {frequency / 1e9:.3f} GHz gave no ckp edge after release")
    return loop_measure.periods(outputs, frequency), outputs[0] - inputs[2]


def measure_blocks(folder):
    """Every block figure that the model takes, from runs at the corner that signoff passes in.

    The functions below are the only ones that call dco_lib, tdc_lib and
    ngspice, so a change of those libraries touches only them."""
    folder = Path(folder)
    blocks = measure_tdc(folder / "tdc")
    blocks.update(measure_dco(folder / "dco"))
    blocks.update(measure_prescaler(folder / "prescaler", blocks))
    blocks.update(measure_noise(folder))
    return blocks


DCO_NOISE_KEYS = ("carrier_hz", "white_hz2", "fit_error_db")
EDGE_NOISE_KEYS = ("reference_s", "tdc_start_s", "tdc_stop_s", "retime_s", "prescaler_s")


def checked_noise(name, estimate, keys):
    """An estimate's dict, with each key that the model takes a finite number of at least 0."""
    if not isinstance(estimate, dict):
        raise ModelError(f"the {name} estimate is not a dict: {estimate!r}")
    for key in keys:
        value = estimate.get(key)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise ModelError(f"the {name} estimate has no usable {key}: {value!r}")
    return estimate


def source_levels(estimate):
    """(corners, variances, filtered) of a DCO estimate's generator, checked."""
    lists = [estimate.get(key) for key in ("corners_hz", "variances_hz2", "filtered_hz2")]
    try:
        corners, variances, filtered = ([float(value) for value in values] for values in lists)
    except (TypeError, ValueError):
        raise ModelError("the DCO noise estimate needs lists corners_hz, variances_hz2 and filtered_hz2") from None
    if not corners or not len(corners) == len(variances) == len(filtered):
        raise ModelError(f"{len(corners)} source corners, {len(variances)} first-order and {len(filtered)} "
                         "second-order levels")
    if not all(math.isfinite(value) and value > 0 for value in corners):
        raise ModelError("a source corner is not a positive number")
    if not all(math.isfinite(value) and value >= 0 for value in variances + filtered):
        raise ModelError("a source level is negative or not finite")
    return corners, variances, filtered


def measure_noise(folder):
    """The DCO's and the edges' noise estimates at the corner.

    An estimate that fails leaves {"noise_failure": reason}, so that the
    figures without noise still print and the noise rows fail as not measured."""
    # Import here, so that the loop bench and the tests never need the estimates.
    import dco_noise
    import edge_noise

    say("model: noise estimates of the DCO and of the edges")
    try:
        with cost("the DCO noise estimate"):
            dco = checked_noise("DCO noise", dco_noise.estimate(Path(folder) / "dco_noise"), DCO_NOISE_KEYS)
            source_levels(dco)
        with cost("the edge noise estimate"):
            edges = checked_noise("edge noise", edge_noise.estimate(Path(folder) / "edge_noise"), EDGE_NOISE_KEYS)
    except (ModelError, ngspice_run.SimulationFailed, loop_measure.MeasurementError, dco_lib.MeasurementFailed,
            ValueError) as error:
        say(f"model: a noise estimate failed, so the noise run is left out: {error}")
        return {"noise_failure": str(error)}
    say(f"model: DCO generator within {dco['fit_error_db']:.2f} dB of the estimate's spectrum; edges "
        + ", ".join(f"{key} {edges[key] * 1e15:.0f} fs" for key in EDGE_NOISE_KEYS))
    return {"dco_noise": dco, "edge_noise": edges}


def measure_tdc(folder, offsets_tau=TDC_OFFSETS_TAU, name="model_tdc"):
    """tau, lead flip, bin edges, dither delays and output delays of the TDC, and the reference buffer's delay."""
    vdd = ngspice_run.corner()["vdd"]
    say(f"model: TDC sweep of {len(offsets_tau)} offsets from {min(offsets_tau):.2f} to {max(offsets_tau):.2f} tau")
    with cost("the TDC sweep"):
        values, rows = tdc_lib.sweep_at(name, offsets_tau, folder=folder, max_step="500p")
    lines = [row[5] for row in rows]
    if not all(math.isfinite(line) for line in lines):
        raise ModelError("TDC line delay missing in a cycle")
    found = {"tau_s": float(np.mean(lines)), "refbuf_delay_s": tdc_lib.checked(values, "refbuf_delay", 1e-12, 2e-9)}
    found["flip_s"], found["lead_edges_s"], found["lag_edges_s"] = tdc_bins(rows, found["tau_s"])
    table = loop_measure.read_table(Path(folder) / f"{name}.txt", ["v(ref_in)", "v(ckp)", "v(pend)", "v(lead)"])
    found["pend_rise_s"], found["pend_delay_s"], found["lead_delay_s"] = tdc_timing(table, vdd)
    tau = found["tau_s"]
    say(f"model: tau {tau * 1e12:.2f} ps, lead flips at {found['flip_s'] * 1e12:.1f} ps, "
        f"zero bins {found['lead_edges_s'][0] / tau:.2f} tau (lead) and {found['lag_edges_s'][0] / tau:.2f} tau (lag)")
    say("model: lag edges " + " ".join(f"{edge / tau:.3f}" for edge in found["lag_edges_s"]) + " tau")

    # dither delays, from their own short run
    with cost("the TDC dither run"):
        dither = tdc_lib.dither_delays(folder=Path(folder) / "dither")
    found["dither_delays_s"] = checked_dither(dither, tau)
    found["lock_offset_s"] = lock_offset(found)

    # split the brackets of the edges that the loop meets in lock
    extra = lock_refinement(offsets_tau, rows, found)
    say(f"model: {len(extra)} offsets that split the brackets of the edges near the lock point")
    if extra:
        with cost("the TDC refinement"):
            _, more = tdc_lib.sweep_at(f"{name}_refine", extra, folder=folder, max_step="500p",
                                       known=(values["center_source"], values["tau_line"]))
        merged = sorted(zip(list(offsets_tau) + extra, rows + more), key=lambda pair: pair[0])
        found["flip_s"], found["lead_edges_s"], found["lag_edges_s"] = tdc_bins([row for _, row in merged], tau)
        found["lock_offset_s"] = lock_offset(found)
    say("model: dither delays " + " ".join(f"{delay / tau:.3f}" for delay in found["dither_delays_s"])
        + f" tau (the dither run's tau {dither['tau_s'] * 1e12:.2f} ps), lock point "
        f"{found['lock_offset_s'] / tau:.3f} tau from the flip")
    return found


def lock_refinement(offsets_tau, rows, found):
    """Offsets (tau) that split into REFINED_PARTS each bracket of a lag-side edge that the loop meets in lock.

    In lock the reference edge passes the dither delays and the loop's own
    noise, so the edges from LOCK_BELOW_TAU plus the largest dither delay
    below the lock point to LOCK_ABOVE_TAU above it set the gain there."""
    tau, lock = found["tau_s"], found["lock_offset_s"]
    low = lock - LOCK_BELOW_TAU * tau - max(found["dither_delays_s"])
    high = lock + LOCK_ABOVE_TAU * tau
    extra = []
    for k in range(len(rows) - 1):
        if rows[k][1] == rows[k + 1][1] or rows[k][2] or rows[k + 1][2]:
            continue
        middle = (rows[k][0] + rows[k + 1][0]) / 2 - found["flip_s"]
        if low <= middle <= high:
            below, above = offsets_tau[k], offsets_tau[k + 1]
            extra += [below + (above - below) * j / REFINED_PARTS for j in range(1, REFINED_PARTS)]
    return sorted(extra)


def checked_dither(dither, tau):
    """The four dither delays of a dither run, checked: the first 0, each finite, at least 0 and under 2 tau."""
    try:
        delays = [float(delay) for delay in dither["delays_s"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the dither run gave no delays: {error}") from None
    if len(delays) != DITHER_STATES or delays[0] != 0.0:
        raise ModelError(f"the dither run must give {DITHER_STATES} delays from 0: {delays}")
    if not all(math.isfinite(delay) and 0 <= delay < 2 * tau for delay in delays):
        raise ModelError(f"a dither delay is not between 0 and 2 tau: {delays}")
    return delays


def code_schedule(points, guess, steps=(), step_code=None, start_s=0.0, start_code=None):
    """Code changes and measuring windows of one DCO run.

    The run holds start_code (default the first point's) until start_s.
    points is [((band, fine, aux), cycles)]. Each point settles (a code
    held from the start settles as after a band change) and is then
    measured over cycles periods, with one period to spare at guess(code).
    steps is [(from, to)] fine codes at step_code's band and aux, each held
    for STEP_HOLD_S, after a hold of STEP_BEFORE_S at its start code where
    the code before is another. Returns (schedule, windows, holds, stop):
    schedule [(time, band, fine, aux)] from time zero, windows [(code, start,
    end, cycles)] and holds [{"fine", "from", "at", "length", "before"}],
    where "before" is how long the code before the step was held."""
    if not points:
        raise ValueError("a DCO run needs at least one map point")
    code = tuple(start_code or points[0][0])
    dco_lib.check_code(*code)
    schedule, windows, holds = [(0.0, *code)], [], []
    time = changed = start_s
    for point, cycles in points:
        point = tuple(point)
        dco_lib.check_code(*point)
        if point == code and windows:
            raise ValueError(f"code {point} is measured twice in a row")
        settle = BAND_SETTLE_S
        if point != code:
            if (point[0], point[2]) == (code[0], code[2]):
                settle = CODE_SETTLE_S
            schedule.append((time, *point))
            changed = time
        start = time + settle
        time = start + (cycles + 1) / guess(point)
        windows.append((point, start, time, cycles))
        code = point
    for start_fine, end_fine in steps:
        first = (step_code[0], start_fine, step_code[2])
        if code != first:
            schedule.append((time, *first))
            changed = time
            time += STEP_BEFORE_S
        code = (step_code[0], end_fine, step_code[2])
        holds.append({"fine": end_fine, "from": start_fine, "at": time + dco_lib.CODE_EDGE_S / 2,
                      "length": STEP_HOLD_S, "before": time - changed})
        schedule.append((time, *code))
        changed = time
        time += STEP_HOLD_S
    return schedule, windows, holds, time


def dco_run(name, folder, points, guess, steps=(), step_code=None, start="boost", start_code=None,
            wake_s=WAKE_RUN_S):
    """One DCO run through map points and fine steps on the shared fixture.

    The run starts at start_code (default the first point's) in one of three
    ways. "boost" holds boost high for BOOST_START_S after a kick. "wake"
    starts in standby, with en rising at WAKE_AT_S and held for wake_s.
    "cold" starts from a bias and mirrors that carry no current, with boost
    high for COLD_RUN_S, as the logic drives it after reset. The points
    follow. Returns {"map": {code: Hz}, "holds", "edges", "start": (event,
    end) of the wake-up or cold start, or None}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = ngspice_run.corner()["vdd"]
    start_s = {"boost": BOOST_START_S, "wake": WAKE_AT_S + wake_s, "cold": COLD_RUN_S}[start]
    schedule, windows, holds, stop = code_schedule(points, guess, steps, step_code, start_s, start_code)
    boost = f"pwl(0 {vdd:g} {start_s - 1e-9:.4e} {vdd:g} {start_s - 0.9e-9:.4e} 0)"
    if start == "wake":
        en = f"pwl(0 0 {WAKE_AT_S:.4e} 0 {WAKE_AT_S + 100e-12:.4e} {vdd:g})"
        lines = dco_lib.fixture(codes=schedule, en=en)
    elif start == "cold":
        lines = dco_lib.fixture(codes=schedule, boost=boost) + dco_lib.cold_ic(vdd)
    else:
        lines = dco_lib.fixture(codes=schedule, boost=boost) + dco_lib.kick()
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(ckv_p) v(ckv_n)",
               f"tran {dco_lib.STEP_S:.3g} {stop:.6e} 0 {dco_lib.STEP_S:.3g}",
               "let vd = v(ckv_p) - v(ckv_n)", f"wrdata {name}.txt vd"]
    with cost(f"DCO run {name} over {stop * 1e9:.0f} ns"):
        ngspice_run.run(name, lines + DCO_OPTIONS + ".control\n" + "\n".join(control) + "\n.endc\n", folder=folder)
    table = loop_measure.read_table(folder / f"{name}.txt", ["vd"])
    edges = dco_lib.rising_edges(table["time"], table["vd"])
    event = {"boost": None, "wake": WAKE_AT_S, "cold": 0.0}[start]
    found = {"map": {}, "holds": holds, "edges": edges, "start": None if event is None else (event, start_s)}
    for code, begin, end, cycles in windows:
        found["map"][code] = dco_lib.window_frequency(edges, begin, end, cycles=cycles)
    return found


def band_guess(bands, share=GUESS_SHARE):
    """A dwell guess from the fine-64 map of every band: the band's frequency, or a share of it below fine 64."""
    def guess(code):
        slower = code[1] < 64 or code[2] < dco_lib.AUX_CENTRE
        return (share if slower else 1.0) * bands[(code[0], 64, dco_lib.AUX_CENTRE)]
    return guess


def fine_band_points(band):
    """Codes that give the fine bits and the aux unit at one band, with their window lengths.

    The small bits need long windows, because the prescaler's load pattern
    moves a short window by about 0.15 fine LSB."""
    points = [((band, 64, aux), MAP_CYCLES) for aux in reversed(AUX_CODES)]
    points += [((band, fine, 8), PRECISE_CYCLES) for fine in LARGE_BITS]
    points += [((band, fine, 8), BIT_CYCLES) for fine in SMALL_BITS]
    return points


def step_figures(edges, holds, gain_hz):
    """Lag (s) and largest settling error (fine LSB) of the steps of a DCO run.

    The settling error is the frequency one reference cycle after a step
    against the end of its hold. The lag is where straight lines through
    the phase before and after a step of at least half the range cross.
    Each hold gains its "settle_lsb" (and "lag_s" for a large step)."""
    if not gain_hz > 0:
        raise ModelError(f"fine gain {gain_hz:.4g} Hz is not positive")
    if not holds:
        raise ModelError("the run holds no steps")
    lags = []
    for hold in holds:
        end = hold["at"] + hold["length"] - dco_lib.CODE_EDGE_S
        final = dco_lib.window_frequency(edges, end - dco_lib.END_WINDOW_S, end)
        early = dco_lib.centred_frequency(edges, hold["at"] + dco_lib.SETTLE_AT_S)
        hold["settle_lsb"] = abs(early - final) / gain_hz
        if abs(hold["fine"] - hold["from"]) >= dco_lib.FINES // 2:
            before = (-hold["before"] + 1e-9, -0.5e-9)
            hold["lag_s"] = dco_lib.phase_lag(edges, hold["at"], before, (LAG_AFTER_S, hold["length"] - 0.5e-9))[0]
            lags.append(hold["lag_s"])
    if not lags:
        raise ModelError("no step of at least half the fine range to take the lag from")
    return max(lags), max(hold["settle_lsb"] for hold in holds)


def fine_band_figures(found, band):
    """Fine bits, aux unit and step dynamics at the fine band, from a run with fine_band_points and FINE_STEPS.

    The points end at fine 0, where the first step starts."""
    measured = found["map"]
    base = measured[(band, 0, 8)]
    figures = {"fine_band": band, "fine_bits_hz": [measured[(band, 1 << bit, 8)] - base for bit in range(7)],
               "aux_unit_hz": ((measured[(band, 64, AUX_CODES[1])] - measured[(band, 64, AUX_CODES[0])])
                               / (AUX_CODES[1] - AUX_CODES[0]))}
    gain = (measured[(band, 127, 8)] - base) / 127
    figures["lag_s"], settle_lsb = step_figures(found["edges"], found["holds"], gain)
    figures.update(slow_settling(found["holds"]))
    say("model: fine bits " + ", ".join(f"{weight / 1e6:.3f}" for weight in figures["fine_bits_hz"])
        + f" MHz, aux unit {figures['aux_unit_hz'] / 1e6:.3f} MHz")
    say(f"model: lag {figures['lag_s'] * 1e12:.0f} ps, settling error {settle_lsb:.3f} LSB one cycle after a step")
    return figures


def slowest_guess(code):
    """A frequency below every corner's map at fine 64, which sizes the dwells before the map is known."""
    share = code[0] / (dco_lib.BANDS - 1)
    return dco_lib.SLOWEST_TOP_HZ * (dco_lib.SLOWEST_BOTTOM_HZ / dco_lib.SLOWEST_TOP_HZ) ** share


def measure_bands(folder, cold=False):
    """Frequency at fine 64 of every band, from one run; with cold, after a cold start at band COLD_BAND.

    Returns the run (see dco_run)."""
    say("model: " + ("cold start, then " if cold else "") + "DCO map at fine 64 of every band")
    points = [((band, 64, 8), MAP_CYCLES) for band in range(dco_lib.BANDS)]
    if not cold:
        return dco_run("model_bands", folder, points, slowest_guess)
    return dco_run("model_bands", folder, points, slowest_guess, start="cold", start_code=(COLD_BAND, 64, 8))


def measured_start(found, final, tolerance, kind):
    """The start profile of a run that began with a wake-up or a cold start, and a line on its settling.

    The dco bench's rows judge the settling, so a start that has not settled
    by the end of its segment is reported here and still fitted."""
    event, end = found["start"]
    edges = found["edges"][found["edges"] <= end]
    profile = start_profile(edges, event, final)
    try:
        ends, frequencies = dco_lib.window_series(edges, event)
        seconds = dco_lib.settling_time(ends, frequencies, final, tolerance, event)
        say(f"model: the {kind} start settles in {seconds * 1e9:.0f} ns")
    except dco_lib.MeasurementFailed as error:
        say(f"model: the {kind} start does not settle within its run ({error})")
    say(f"model: {kind} start still for {profile['dead_s'] * 1e9:.1f} ns, {len(profile['ratios'])} windows "
        f"from {profile['ratios'][0]:.4f} to {profile['ratios'][-1]:.4f} of {final / 1e9:.5f} GHz, "
        f"then a {profile['tail_s'] * 1e9:.0f} ns tail")
    return profile


def measure_dco(folder):
    """Band map, fine bits, aux unit, dynamics, wake-up and cold start of the DCO, from two runs.

    The first run starts cold at fine 64 of COLD_BAND and then measures
    every band at fine 64, the search's code. The second wakes from standby
    at fine 64 of the band nearest 1.05 GHz, takes fine 0 and 127 at the
    bands that the loop can settle in (settling_bands) and at bands 0 and 31,
    where a failed search leaves the code, and then the fine bits, aux unit
    and fine steps at that band. The model stops if it ever leaves the
    measured codes."""
    folder = Path(folder)
    first = measure_bands(folder, cold=True)
    bands = first["map"]
    middle = {band: bands[(band, 64, 8)] for band in range(dco_lib.BANDS)}
    band = min(middle, key=lambda band: abs(middle[band] - 21 * REF_HZ))
    full = sorted((set(settling_bands(middle)) | {0, dco_lib.BANDS - 1}) - {band})
    say(f"model: wake-up, fine 0 and 127 at bands {', '.join(map(str, full))}, "
        f"and fine bits, aux unit and steps at band {band}")
    points = [((other, fine, 8), MAP_CYCLES) for other in full for fine in (0, 127)] + fine_band_points(band)
    found = dco_run("model_codes", folder, points, band_guess(bands), FINE_STEPS, (band, 0, 8), start="wake",
                    start_code=(band, 64, 8))
    blocks = {"map": dict(bands)}
    blocks["map"].update(found["map"])
    blocks.update(fine_band_figures(found, band))

    # starts as measured profiles
    blocks["wake_start"] = measured_start(found, blocks["map"][(band, 64, 8)], dco_lib.WAKE_TOLERANCE, "wake")
    blocks["cold_start"] = measured_start(first, bands[(COLD_BAND, 64, 8)], dco_lib.START_TOLERANCE, "cold")
    return blocks


DRIFT_CODE = (dco_lib.GAIN_BAND, 64, dco_lib.AUX_CENTRE)
DRIFT_FASTEST = (0, 64, dco_lib.AUX_CENTRE)
DRIFT_TEMPERATURES = (-40.0, 125.0)

# the model's DriftStepNs
DRIFT_STEP_S = 20e-9


def measure_drift(folder):
    """The DCO at band 16, fine 64, aux 8 and at the search's fastest code, at both ends of the temperature range.

    Returns {"drift": {"cold_c", "hot_c", "cold_hz", "hot_hz", "cold_fastest_hz", "hot_fastest_hz"}}."""
    cold, hot = DRIFT_TEMPERATURES
    say(f"model: DCO at band {DRIFT_CODE[0]} and band {DRIFT_FASTEST[0]}, fine 64, aux 8, at {cold:g} and {hot:g} C")
    with cost("the DCO's runs at both ends of the temperature range"):
        found = dco_lib.held_frequencies([DRIFT_CODE, DRIFT_FASTEST], [{"temp": cold}, {"temp": hot}],
                                         name="dco_temperatures", folder=folder)
    drift = {"cold_c": cold, "hot_c": hot, "cold_hz": float(found[0][DRIFT_CODE]), "hot_hz": float(found[1][DRIFT_CODE]),
             "cold_fastest_hz": float(found[0][DRIFT_FASTEST]), "hot_fastest_hz": float(found[1][DRIFT_FASTEST])}
    say(f"model: band {DRIFT_CODE[0]} at {drift['cold_hz'] / 1e9:.4f} and {drift['hot_hz'] / 1e9:.4f} GHz, "
        f"band {DRIFT_FASTEST[0]} at {drift['cold_fastest_hz'] / 1e9:.4f} and {drift['hot_fastest_hz'] / 1e9:.4f} GHz")
    return {"drift": drift}


def measure_loop_blocks(folder, target_hz):
    """Block figures for a start in test mode near target_hz, and the preset code nearest it.

    The DCO's figures come from four runs: every band at fine 64, the band
    nearest the target with its fine bits, aux unit and steps, and two runs
    that wake from standby, as the loop deck does. The first wakes at the
    code that the map puts nearest the target and takes the codes 8 either
    side for the local fine gain. The second wakes at the code that this
    gain puts nearest the target and takes one code either side, and the
    preset is the one of the three nearest the target. The preset is
    {"band", "fine", "hz", "gain_hz"}."""
    folder = Path(folder)
    blocks = measure_tdc(folder / "tdc", name="loop_tdc")
    bands = measure_bands(folder / "dco")["map"]
    band = min(range(dco_lib.BANDS), key=lambda band: abs(bands[(band, 64, 8)] - target_hz))
    say(f"model: fine bits, aux unit and steps at band {band}")
    found = dco_run("loop_codes", folder / "dco", fine_band_points(band), band_guess(bands), FINE_STEPS,
                    (band, 0, 8))
    blocks["map"] = dict(bands)
    blocks["map"].update(found["map"])
    blocks.update(fine_band_figures(found, band))

    # The map reads up to a few fine LSBs off a ring that has woken from
    # standby, so the preset is picked from wake-ups.
    guess = min(range(dco_lib.FINES), key=lambda code: abs(code_hz(blocks, band, code) - target_hz))
    lower, upper = max(guess - 8, 0), min(guess + 8, dco_lib.FINES - 1)
    say(f"model: code {guess} at band {band} after a wake-up, with codes {lower} and {upper} for the local fine gain")
    points = [((band, code, 8), BIT_CYCLES) for code in dict.fromkeys((guess, lower, upper))]
    local = dco_run("loop_gain", folder / "dco", points, band_guess(bands), start="wake",
                    start_code=(band, guess, 8), wake_s=PRESET_WAKE_S)["map"]
    gain = (local[(band, upper, 8)] - local[(band, lower, 8)]) / (upper - lower)
    if not gain > 0:
        raise ModelError(f"fine gain {gain:.4g} Hz per LSB at band {band} is not positive")
    centre = guess + round((target_hz - local[(band, guess, 8)]) / gain)
    centre = min(max(centre, 1), dco_lib.FINES - 2)
    near = (centre, centre - 1, centre + 1)
    say(f"model: codes {centre - 1} to {centre + 1} after a wake-up")
    local = dco_run("loop_preset", folder / "dco", [((band, code, 8), BIT_CYCLES) for code in near],
                    band_guess(bands), start="wake", start_code=(band, centre, 8), wake_s=PRESET_WAKE_S)["map"]
    fine = min(near, key=lambda code: abs(local[(band, code, 8)] - target_hz))
    say(f"model: preset code {fine}, {(local[(band, fine, 8)] / target_hz - 1) * 1e6:.0f} ppm off the target")
    blocks["preset"] = {"band": band, "fine": fine, "hz": local[(band, fine, 8)], "gain_hz": gain}
    blocks.update(measure_prescaler(folder / "prescaler", blocks, target_hz))
    return blocks


def settling_bands(middle, low_hz=20 * REF_HZ, high_hz=22 * REF_HZ, steps=FULL_BAND_STEPS):
    """Bands whose fine-64 frequency lies within `steps` band steps of the targets.

    middle is {band: Hz at fine 64}. The band step is the median ratio of
    adjacent bands from a tenth below the lowest target to a tenth above the
    highest. The margin covers the lock runs' scaling of the map by one step,
    the search's choice of either bracketing band and an uneven step of the bank."""
    bands = sorted(middle)
    ratios = [middle[a] / middle[b] for a, b in zip(bands, bands[1:])
              if low_hz / 1.1 <= middle[b] and middle[a] <= high_hz * 1.1]
    if not ratios or min(ratios) <= 1:
        raise ModelError("the bands near the targets are not slower band by band")
    step = float(np.median(ratios))
    chosen = [band for band in bands if low_hz / step ** steps <= middle[band] <= high_hz * step ** steps]
    if not chosen or chosen != list(range(chosen[0], chosen[-1] + 1)):
        raise ModelError(f"no run of bands covers {low_hz / 1e9:.3f} to {high_hz / 1e9:.3f} GHz")
    return chosen


def prescaler_session(name, probes, folder):
    """One ngspice run of the prescaler probe, a transient at each (tag, frequency)."""
    control = ["set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames",
               "save v(ckv_p) v(ckv_n) v(ckp)"]
    for tag, frequency in probes:
        stop = (2.5 + sum(PRESCALER_PERIODS) + 6) / frequency
        control += [f"alterparam fin={frequency:.6g}", "reset", f"tran {1 / frequency / 50:.4g} {stop:.4g}",
                    f"wrdata prescaler_{tag}.txt v(ckv_p) v(ckv_n) v(ckp)", "destroy all"]
    deck = PRESCALER_DECK + ".control\n" + "\n".join(control) + "\n.endc\n"
    with cost(f"prescaler run {name}"):
        ngspice_run.run(name, deck, standard_cells=True, folder=folder)


def measure_prescaler(folder, blocks, probe_hz=PRESCALER_PROBE_HZ):
    """Division at probe_hz and above the top of the map with room to spare, and the output delay."""
    vdd = ngspice_run.corner()["vdd"]
    top = map_top_hz(blocks) * PRESCALER_SPARE
    say(f"model: prescaler at {probe_hz / 1e9:.3f} GHz and at {top / 1e9:.3f} GHz")
    prescaler_session("model_prescaler", (("probe", probe_hz), ("top", top)), folder)

    def divides(tag, frequency):
        table = loop_measure.read_table(folder / f"prescaler_{tag}.txt", ["v(ckv_p)", "v(ckv_n)", "v(ckp)"])
        periods, delay = prescaler_periods(table, vdd, frequency)
        say(f"  {frequency / 1e9:.3f} GHz: periods {periods[:len(PRESCALER_PERIODS)]}")
        return periods[:len(PRESCALER_PERIODS)] == PRESCALER_PERIODS, delay

    right, delay = divides("probe", probe_hz)
    if not right:
        raise ModelError(f"the prescaler divides wrongly at {probe_hz / 1e9:.3f} GHz")
    found = {"prescaler_delay_s": float(delay), "prescaler_top_hz": top}

    # bisect for the top in log frequency when it lies below the map's top with room to spare
    if not divides("top", top)[0]:
        low, high = probe_hz, top
        for step in range(PRESCALER_BISECTIONS):
            frequency = math.sqrt(low * high)
            prescaler_session(f"model_prescaler_bisect{step}", ((f"bisect{step}", frequency),), folder)
            if divides(f"bisect{step}", frequency)[0]:
                low = frequency
            else:
                high = frequency
        found["prescaler_top_hz"] = low
        say(f"model: the prescaler misdivides below the map's top; the model takes {low / 1e9:.3f} GHz")
    say(f"model: prescaler right up to {found['prescaler_top_hz'] / 1e9:.3f} GHz, "
        f"delay {found['prescaler_delay_s'] * 1e12:.0f} ps")
    return found


# fit

def tdc_bins(rows, tau):
    """Lead flip and bin edges from a TDC sweep.

    rows are (pin offset, stages, lead, pend, bubbles, line delay) with the
    offset (ckp minus ref_in) rising row by row. Returns the flip offset and
    the edges of bins 1 to 16 on the lead and lag sides, each measured from
    the flip. An edge lies between the two offsets that bracket it, and
    several edges in one bracket share it evenly. Edges beyond the sweep are
    placed one tau apart."""
    if len(rows) < 4:
        raise ModelError(f"TDC sweep has {len(rows)} rows, too few for bin edges")
    offsets = [float(row[0]) for row in rows]
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise ModelError("TDC sweep offsets do not rise row by row")
    if any(row[3] for row in rows):
        raise ModelError("pend set at a sampling edge of the TDC sweep")
    leads = [bool(row[2]) for row in rows]
    flips = [k for k in range(1, len(rows)) if leads[k] != leads[k - 1]]
    if len(flips) != 1 or not leads[flips[0]]:
        raise ModelError("lead does not flip once from 0 to 1 across the TDC sweep: "
                         + "".join("1" if lead else "0" for lead in leads))
    after = flips[0]
    flip = (offsets[after - 1] + offsets[after]) / 2
    sides = {"lead": [(offsets[k] - flip, int(rows[k][1])) for k in range(after, len(rows))],
             "lag": [(flip - offsets[k], int(rows[k][1])) for k in range(after - 1, -1, -1)]}
    edges = {}
    for side, points in sides.items():
        # A narrow zero bin can hide between the flip and the first offset
        # on a side, so the flip itself then stands for the last zero.
        if points[0][1] == 1:
            points.insert(0, (0.0, 0))
        found = {}
        for (near, low), (far, high) in zip(points, points[1:]):
            if high < low:
                raise ModelError(f"TDC stages fall from {low} to {high} away from zero on the {side} side")
            for stage in range(low + 1, high + 1):
                found[stage] = near + (far - near) * (stage - low) / (high - low + 1)
        if points[0][1] != 0:
            raise ModelError(f"the {side} side of the TDC sweep starts at {points[0][1]} stages, not 0")
        if 1 not in found:
            raise ModelError(f"no bin edge found on the {side} side of the TDC sweep")
        last = max(found)
        edges[side] = [found[k] if k <= last else found[last] + (k - last) * tau for k in range(1, TAPS + 1)]
    return flip, edges["lead"], edges["lag"]


def tdc_code(blocks, offset_s, dither):
    """The logic's e (quarter LSBs) for a pair offset_s from the flip (positive when the reference leads).

    The reference reaches the PFD later by the dither delay of state dither,
    and the decode adds the state back."""
    offset = offset_s - blocks["dither_delays_s"][dither]
    lead, edges = (True, blocks["lead_edges_s"]) if offset >= 0 else (False, blocks["lag_edges_s"])
    stages = sum(1 for edge in edges if abs(offset) >= edge)
    return tdc_lib.decode(stages, lead, False, dither)


def mean_code(blocks, offset_s):
    """e averaged over the dither's states."""
    return sum(tdc_code(blocks, offset_s, dither) for dither in range(DITHER_STATES)) / DITHER_STATES


def lock_offset(blocks):
    """Pair offset from the flip (s) at which e averaged over the dither's states is zero, where the loop settles.

    The mean is constant between the bin edges shifted by each dither delay,
    and falls as the offset falls. The crossing is the middle of the span
    where the mean is zero, or the shifted edge where it changes sign."""
    shifts = blocks["dither_delays_s"]
    edges = list(shifts)
    edges += [shift + edge for shift in shifts for edge in blocks["lead_edges_s"]]
    edges += [shift - edge for shift in shifts for edge in blocks["lag_edges_s"]]
    edges = np.unique(edges)[::-1]
    spare = blocks["tau_s"]
    middles = np.concatenate([[edges[0] + spare], (edges[:-1] + edges[1:]) / 2, [edges[-1] - spare]])
    means = np.array([mean_code(blocks, offset) for offset in middles])
    if not (means[0] > 0 and means[-1] < 0):
        raise ModelError("e averaged over the dither does not change sign across the TDC's range")
    zero = np.nonzero(means == 0)[0]
    if len(zero):
        return float((edges[zero[0] - 1] + edges[zero[-1]]) / 2)
    return float(edges[int(np.nonzero(means < 0)[0][0]) - 1])


def transition_times(time, wave, level, rising):
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - wave[index]) * (t1 - t0) / (wave[index + 1] - wave[index])


def tdc_timing(table, vdd):
    """Delays of pend and lead after the edges of each pair, from a TDC sweep's waveforms.

    table holds time, v(ref_in), v(ckp), v(pend) and v(lead). Returns pend's
    rise after the first pin edge, its fall after the second, and lead's
    rise after the first pin edge of the pair where it flips."""
    half = vdd / 2
    time = table["time"]
    references = transition_times(time, table["v(ref_in)"], half, True)
    dividers = transition_times(time, table["v(ckp)"], half, True)
    rises = transition_times(time, table["v(pend)"], half, True)
    falls = transition_times(time, table["v(pend)"], half, False)
    # The sweep's offsets rise, so lead flips by rising. A fall while the
    # fixture settles from its operating point is no pair's.
    leads = transition_times(time, table["v(lead)"], half, True)
    pairs = []
    for rise in rises:
        fall = falls[falls > rise]
        if not len(fall):
            continue
        edges = np.concatenate([references[(references > rise - 2e-9) & (references < fall[0])],
                                dividers[(dividers > rise - 2e-9) & (dividers < fall[0])]])
        if len(edges) == 2:
            pairs.append((edges.min(), edges.max(), rise, fall[0]))
    if len(pairs) < 3:
        raise ModelError(f"only {len(pairs)} whole edge pairs found in the TDC waveforms")
    pend_rise = float(np.median([rise - first for first, _, rise, _ in pairs]))
    pend_fall = float(np.median([fall - second for _, second, _, fall in pairs]))
    lead_delays = [change - first for change in leads for first, _, _, fall in pairs if first < change < fall + 5e-9]
    if len(lead_delays) != 1:
        raise ModelError(f"lead rose {len(lead_delays)} times within a pair, 1 expected")
    for name, value in (("pend rise", pend_rise), ("pend fall", pend_fall), ("lead", lead_delays[0])):
        if not 0 < value < 5e-9:
            raise ModelError(f"TDC {name} delay {value * 1e12:.0f} ps is out of range")
    return pend_rise, pend_fall, lead_delays[0]


def slow_settling(holds, period=REF_PERIOD):
    """Share and time constant of the slow part of the settling, from the step holds.

    Each hold of a step holds its codes (from, fine) and settle_lsb, the
    error one reference cycle after the step. Only the steps of at least half
    the range are used, because a small step's error is mostly the window's
    resolution. The run shows the slow part's size at one time only, so it is
    taken to decay with one reference period."""
    shares = []
    for hold in holds:
        if hold.get("from") is None:
            continue
        size = abs(hold["fine"] - hold["from"])
        if not math.isfinite(hold["settle_lsb"]) or hold["settle_lsb"] < 0:
            raise ModelError(f"bad step hold {hold}")
        if size >= 64:
            shares.append(hold["settle_lsb"] / size * math.e)
    if not shares:
        raise ModelError("no step of at least half the fine range")
    return {"settle_share": max(shares), "slow_s": period}


def start_profile(edges, event, final):
    """A measured start: {"dead_s", "times_s", "ratios", "tail_s"}.

    The ring is still from event to its first edge (dead_s). times_s are the
    middles of the frequency windows from that edge on, and ratios their
    frequencies over final. After the last window the ratio approaches 1
    with tail_s, from a straight line through log(abs(1 - ratio)) over the
    last half of the windows, or over that half's length when it lies within
    START_SETTLED. A start whose error is larger there and grows or changes
    sign fails."""
    edges = np.asarray(edges)
    edges = edges[edges >= event]
    if len(edges) < 2 * dco_lib.WINDOW_CYCLES + 1 or not final > 0:
        raise ModelError("the ring never starts, or stops within two windows")
    ends, frequencies = dco_lib.window_series(edges, edges[0])
    middles = ends - dco_lib.WINDOW_CYCLES / 2 / frequencies - edges[0]
    ratios = frequencies / final
    if len(ratios) < 4 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ModelError("too few start windows, or one with no frequency")
    error = 1 - ratios[len(ratios) // 2:]
    times = middles[len(ratios) // 2:]
    if np.all(np.abs(error) < START_SETTLED):
        tail = float(times[-1] - times[0])
    else:
        if np.any(np.sign(error) != np.sign(error[-1])):
            raise ModelError("the start crosses its final frequency in the last half of its run")
        slope, _ = np.polyfit(times, np.log(np.abs(error)), 1)
        if not slope < 0:
            raise ModelError(f"the start moves away from its final frequency at the end of its run "
                             f"({error[-1] * 100:.3f} % off)")
        tail = -1 / slope
    return {"dead_s": float(edges[0] - event), "times_s": [float(t) for t in middles],
            "ratios": [float(r) for r in ratios], "tail_s": float(tail)}


FIT_KEYS = ("refbuf_delay_s", "tau_s", "flip_s", "pend_rise_s", "pend_delay_s", "lead_delay_s", "prescaler_top_hz",
            "prescaler_delay_s", "aux_unit_hz", "lag_s", "slow_s", "settle_share", "fine_band", "fine_bits_hz",
            "lead_edges_s", "lag_edges_s", "dither_delays_s", "map")
START_KEYS = ("cold_start", "wake_start")


# fit names of the noise figures, by the estimate that gives them
DCO_NOISE_FIT = (("DcoWhiteHz2", "white_hz2"),)
EDGE_NOISE_FIT = (("RefbufJitterS", "reference_s"), ("TdcStartJitterS", "tdc_start_s"),
                  ("PrescalerJitterS", "prescaler_s"), ("RetimeJitterS", "retime_s"), ("TdcStopJitterS", "tdc_stop_s"))


def noise_scalars(blocks):
    """Noise figures of the fit, all zero for blocks without the two noise estimates.

    A model fitted without them still compiles, and its noise stays off."""
    found = []
    for key, names in (("dco_noise", DCO_NOISE_FIT), ("edge_noise", EDGE_NOISE_FIT)):
        estimate = blocks.get(key)
        for name, field in names:
            value = 0.0 if estimate is None else estimate.get(field)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ModelError(f"{key} {field} must be a finite number of at least 0, not {value!r}")
            found.append((name, float(value)))
    fitted = 1 if "dco_noise" in blocks and "edge_noise" in blocks else 0
    return found + [("NoiseFitted", fitted)]


def source_lines(blocks):
    """The fit's functions of the DCO's noise sources, corner and levels, silent without an estimate."""
    import dco_noise

    if "dco_noise" in blocks:
        corners, variances, filtered = source_levels(blocks["dco_noise"])
    else:
        corners = dco_noise.source_corners().tolist()
        variances = filtered = [0.0] * len(corners)
    lines = ["", f"  localparam int DcoSources = {len(corners)};"]
    for name, values in (("dco_source_corner_hz", corners), ("dco_source_variance_hz2", variances),
                         ("dco_filtered_variance_hz2", filtered)):
        lines += ["", f"  function automatic real {name}(input int index);", "    case (index)"]
        lines += [f"      {index}: return {value:.9e};" for index, value in enumerate(values)]
        lines += [f"      default: $fatal(1, \"vettra_fit: no DCO noise source %0d\", index);", "    endcase",
                  "    return 0.0;", "  endfunction"]
    return lines


def fit_source(blocks):
    """The SystemVerilog package vettra_fit that holds one corner's fitted figures.

    The cold-start and wake-up profiles may be left out for a model that
    starts warm and never enters standby. The model then stops if a start
    needs one."""
    missing = [key for key in FIT_KEYS if key not in blocks]
    if missing:
        raise ModelError("block figures missing for the fit: " + ", ".join(missing))
    scalars = [
        ("RefbufDelayS", blocks["refbuf_delay_s"]),
        ("TdcTauS", blocks["tau_s"]),
        ("TdcFlipS", blocks["flip_s"]),
        ("TdcPendRiseS", blocks["pend_rise_s"]),
        ("TdcPendDelayS", blocks["pend_delay_s"]),
        ("TdcCodeDelayS", blocks["pend_delay_s"]),
        ("TdcResetS", blocks["pend_delay_s"]),
        ("TdcLeadDelayS", blocks["lead_delay_s"]),
        ("PrescalerTopHz", blocks["prescaler_top_hz"]),
        ("PrescalerDelayS", blocks["prescaler_delay_s"]),
        ("AuxUnitHz", blocks["aux_unit_hz"]),
        ("DcoLagS", blocks["lag_s"]),
        ("DcoSlowS", blocks["slow_s"]),
        ("SettleShare", blocks["settle_share"]),
    ]
    scalars += noise_scalars(blocks)
    for name, value in scalars:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"fit value {name} is not a finite number: {value!r}")
    for name in ("TdcTauS", "DcoLagS", "DcoSlowS", "PrescalerTopHz"):
        if not dict(scalars)[name] > 0:
            raise ModelError(f"fit value {name} must be positive")
    lines = ["// Vettra model fit", "package vettra_fit;", ""]
    lines += [f"  localparam real {name} = {value:.9e};" for name, value in scalars]
    lines.append(f"  localparam int FineBand = {int(blocks['fine_band'])};")
    lines += source_lines(blocks)

    # band map at fine 0, 64 and 127
    lines += ["", "  function automatic real band_hz(input int band, input int column);",
              "    case (band * 4 + column)"]
    table = band_table(blocks)
    for band in sorted(table):
        for column, value in enumerate(table[band]):
            if value is not None:
                lines.append(f"      {band * 4 + column}: return {value:.9e};")
    lines += ["      default: $fatal(1, \"vettra_fit: band %0d column %0d was not measured\", band, column);",
              "    endcase", "    return 0.0;", "  endfunction"]

    # fine bit weights at the reference band
    bits = blocks["fine_bits_hz"]
    if len(bits) != 7 or not all(value > 0 for value in bits):
        raise ModelError(f"fine bit weights must be seven positive values: {bits}")
    lines += ["", "  function automatic real fine_bit_hz(input int index);", "    case (index)"]
    lines += [f"      {index}: return {value:.9e};" for index, value in enumerate(bits)]
    lines += ["      default: $fatal(1, \"vettra_fit: no fine bit %0d\", index);", "    endcase",
              "    return 0.0;", "  endfunction"]

    # start profiles, kind 0 cold and 1 wake-up
    starts = {kind: blocks[key] for kind, key in enumerate(START_KEYS) if key in blocks}
    for kind, start in starts.items():
        times, ratios = start["times_s"], start["ratios"]
        if (len(times) < 2 or len(times) != len(ratios) or any(b <= a for a, b in zip(times, times[1:]))
                or not all(r > 0 and math.isfinite(r) for r in ratios)
                or not start["dead_s"] >= 0 or not start["tail_s"] > 0):
            raise ModelError(f"start profile {kind} is not a rising series of positive ratios")
    missing = "      default: $fatal(1, \"vettra_fit: no start profile of kind %0d\", kind);"
    lines += ["", "  function automatic int start_points(input int kind);", "    case (kind)"]
    lines += [f"      {kind}: return {len(start['times_s'])};" for kind, start in starts.items()]
    lines += [missing, "    endcase", "    return 0;", "  endfunction"]
    for name, key in (("start_dead_s", "dead_s"), ("start_tail_s", "tail_s")):
        lines += ["", f"  function automatic real {name}(input int kind);", "    case (kind)"]
        lines += [f"      {kind}: return {start[key]:.9e};" for kind, start in starts.items()]
        lines += [missing, "    endcase", "    return 0.0;", "  endfunction"]
    for name, key in (("start_point_s", "times_s"), ("start_point_ratio", "ratios")):
        lines += ["", f"  function automatic real {name}(input int kind, input int index);",
                  "    case (kind * 1024 + index)"]
        for kind, start in starts.items():
            lines += [f"      {kind * 1024 + index}: return {value:.9e};" for index, value in enumerate(start[key])]
        lines += [f"      default: $fatal(1, \"vettra_fit: no start point %0d of kind %0d\", index, kind);",
                  "    endcase", "    return 0.0;", "  endfunction"]

    # TDC bin edges, side 1 lead and side 0 lag
    lines += ["", "  function automatic real tdc_edge_s(input int side, input int index);",
              "    case (side * 32 + index)"]
    for side, key in ((1, "lead_edges_s"), (0, "lag_edges_s")):
        edges = blocks[key]
        if len(edges) != TAPS or any(b <= a for a, b in zip(edges, edges[1:])) or edges[0] <= 0:
            raise ModelError(f"{key} must be {TAPS} rising positive edges")
        lines += [f"      {side * 32 + index}: return {value:.9e};" for index, value in enumerate(edges, start=1)]
    lines += ["      default: $fatal(1, \"vettra_fit: no TDC edge %0d on side %0d\", index, side);",
              "    endcase", "    return 0.0;", "  endfunction"]

    # reference delay of each dither state
    delays = blocks["dither_delays_s"]
    if (len(delays) != DITHER_STATES or delays[0] != 0
            or not all(isinstance(delay, (int, float)) and math.isfinite(delay) and delay >= 0 for delay in delays)):
        raise ModelError(f"dither_delays_s must be {DITHER_STATES} finite delays from 0: {delays}")
    lines += ["", "  function automatic real tdc_dither_s(input int state);", "    case (state)"]
    lines += [f"      {state}: return {delay:.9e};" for state, delay in enumerate(delays)]
    lines += ["      default: $fatal(1, \"vettra_fit: no dither state %0d\", state);", "    endcase",
              "    return 0.0;", "  endfunction", "", "endpackage", ""]
    return "\n".join(lines)


def band_table(blocks):
    """{band: (Hz at fine 0, 64, 127)} at aux 8; None where a band was measured at fine 64 alone."""
    measured = blocks["map"]
    table = {}
    for band in range(32):
        if (band, 64, 8) in measured:
            table[band] = tuple(measured.get((band, fine, 8)) for fine in MAP_CODES)
    for band, (low, mid, top) in table.items():
        if low is None and top is None:
            continue
        if low is None or top is None or not 0 < low < mid < top:
            raise ModelError(f"band {band} is not measured and rising at fine 0, 64 and 127: {low} {mid} {top}")
    reference = table.get(blocks["fine_band"], (None,))
    if reference[0] is None:
        raise ModelError(f"the fine band {blocks['fine_band']} was not measured at fine 0, 64 and 127")
    return table


def code_hz(blocks, band, fine, aux=8, scale=1.0):
    """Frequency of one code, as the model computes it."""
    table = band_table(blocks)
    if band not in table:
        raise ModelError(f"band {band} was not measured")
    low, mid, top = table[band]
    if fine == 64 and aux == 8:
        return scale * mid
    if low is None:
        raise ModelError(f"band {band} was measured at fine 64 alone")
    bits = blocks["fine_bits_hz"]
    dac = lambda code: sum(bits[k] for k in range(7) if code >> k & 1)  # noqa: E731
    x, x_mid, x_top = dac(fine), dac(64), dac(127)
    reference = table[blocks["fine_band"]]
    return scale * (low * (x - x_mid) * (x - x_top) / (x_mid * x_top)
                    + mid * x * (x - x_top) / (x_mid * (x_mid - x_top))
                    + top * x * (x - x_mid) / (x_top * (x_top - x_mid))
                    + (aux - 8) * blocks["aux_unit_hz"] * (top - low) / (reference[2] - reference[0]))


def map_top_hz(blocks):
    """Highest frequency that the model can reach: any code of a full band, fine 64 of the others."""
    table = band_table(blocks)
    return max(code_hz(blocks, band, 127, 15) if low is not None else mid for band, (low, mid, _) in table.items())


# model runs

def logic_files():
    files = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "vettra_cosim.sv")
    if not files:
        raise ModelError("no logic sources in rtl/")
    return files


def compile_model(folder, fit_path, name, parameters, logic=None):
    """Build one variant of the model with Icarus; parameters go to the top as -P overrides."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", "vettra_model"]
    command += [f"-Pvettra_model.{key}={int(value)}" for key, value in parameters.items()]
    command += [str(fit_path)] + [str(MODEL / file) for file in MODEL_FILES]
    command += [str(path) for path in (logic or logic_files())]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise ModelError(f"iverilog failed for {name}:\n{done.stdout}{done.stderr}")
    return output


def run_model(program, record_path, plusargs):
    """Run one scenario and return its parsed record."""
    record_path = Path(record_path)
    if record_path.exists():
        record_path.unlink()
    command = ["vvp", "-n", str(program), f"+record={record_path}"]
    command += [f"+{key}={value}" for key, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or VVP_TROUBLE.search(text):
        raise ModelError(f"vvp failed ({done.returncode}) for {record_path.name}: {text.strip()[-600:]}")
    if not record_path.is_file():
        raise ModelError(f"the model wrote no record {record_path}")
    return parse_record(record_path.read_text())


@dataclass
class Record:
    header: dict
    rows: dict
    values: dict = field(default_factory=dict)
    writes: list = field(default_factory=list)
    phase: tuple = ((), ())
    edges: np.ndarray = field(default_factory=lambda: np.zeros(0))
    dividers: np.ndarray = field(default_factory=lambda: np.zeros(0))


def parse_record(text):
    """Parse a model record strictly: any unknown, short or out-of-order line raises ModelError."""
    lines = text.splitlines()
    if len(lines) < 3:
        raise ModelError(f"the record holds {len(lines)} lines")
    words = lines[0].split()
    if not words or words[0] != "H":
        raise ModelError("the record does not begin with its header line")
    header = {}
    for word in words[1:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value:
            raise ModelError(f"bad header entry {word!r}")
        header[key] = value
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise ModelError("header lacks " + ", ".join(missing))

    rows, values, writes, phase_time, phase_cycles, edges, dividers = [], {}, [], [], [], [], []
    end = None
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if end is not None:
            raise ModelError(f"line {number} follows the end line")
        try:
            if not words:
                raise ValueError("empty line")
            tag = words[0]
            if tag == "R":
                if len(words) != 1 + len(RECORD_FIELDS):
                    raise ValueError(f"{len(words) - 1} fields, {len(RECORD_FIELDS)} expected")
                row = [int(words[1]), float(words[2])] + [int(word) for word in words[3:11]]
                row += [float(words[11]), float(words[12])]
                if row[0] != len(rows):
                    raise ValueError(f"cycle {row[0]} where {len(rows)} was due")
                rows.append(row)
            elif tag == "V" and len(words) == 3:
                values[words[1]] = float(words[2])
            elif tag == "W" and len(words) == 4:
                writes.append(tuple(int(word) for word in words[1:]))
            elif tag == "P" and len(words) == 3:
                phase_time.append(float(words[1]))
                phase_cycles.append(float(words[2]))
            elif tag == "T" and len(words) == 2:
                edges.append(float(words[1]) * 1e-9)
            elif tag == "D" and len(words) == 2:
                dividers.append(float(words[1]) * 1e-9)
            elif tag == "E" and len(words) == 2:
                end = int(words[1])
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ModelError(f"record line {number}: {error}: {line[:80]!r}") from None
    if end is None:
        raise ModelError("the record has no end line")
    if end != len(rows):
        raise ModelError(f"the end line counts {end} cycles, the record holds {len(rows)}")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise ModelError("the record holds a value that is not finite")
    table = {name: data[:, index] for index, name in enumerate(RECORD_FIELDS)}
    for name in RECORD_FIELDS:
        if name not in ("time", "error_lsb", "phase"):
            table[name] = table[name].astype(int)
    edges, dividers = np.array(edges), np.array(dividers)
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ModelError("the output edge times are not finite and rising")
    if not np.all(np.isfinite(dividers)) or np.any(np.diff(dividers) <= 0):
        raise ModelError("the divider edge times are not finite and rising")
    return Record(header, table, values, writes, (np.array(phase_time), np.array(phase_cycles)), edges, dividers)


# measurements

def lock_time(record, event_s, ratio, tail_cycles=100, ppm=100.0):
    """Seconds from the event to the last rising edge of the lock flag.

    The flag is read at each rising reference edge. It must be set from its
    last rise to the end, with at least tail_cycles after that rise, and the
    output over the last tail_cycles must lie within ppm of ratio times the
    reference. cal_fail at any edge after the event fails."""
    rows = record.rows
    count = len(rows["cycle"])
    after = np.nonzero(rows["time"] >= event_s)[0]
    if not len(after):
        raise ModelError(f"the event at {event_s * 1e6:.3f} us is after the end of the record")
    first = int(after[0])
    if np.any(rows["cal_fail"][first:]):
        raise LockFailure(f"cal_fail raised at cycle {first + int(np.argmax(rows['cal_fail'][first:]))}")
    flag = rows["lock"][first:]
    if flag[-1] != 1:
        raise LockFailure("the lock flag is not set at the end of the run")
    rises = np.nonzero((flag[1:] == 1) & (flag[:-1] == 0))[0] + 1
    if not len(rises):
        raise LockFailure("the lock flag has no rising edge after the event")
    rise = first + int(rises[-1])
    if count - rise < tail_cycles:
        raise LockFailure(f"the lock flag rose at cycle {rise}, under {tail_cycles} cycles before the end")
    start, stop = count - tail_cycles, count - 1
    frequency = (rows["phase"][stop] - rows["phase"][start]) / (rows["time"][stop] - rows["time"][start])
    error_ppm = (frequency / (ratio * REF_HZ) - 1) * 1e6
    if not abs(error_ppm) <= ppm:
        raise LockFailure(f"the output is {error_ppm:.1f} ppm off {ratio} x 50 MHz over the last {tail_cycles} cycles")
    return float(rows["time"][rise] - event_s)


def drift_scale(time_s, ramp, step_s=DRIFT_STEP_S):
    """The map's scale at each time of a ramp {"from_s", "to_s", "scale_from", "scale_to"}, as the model steps it."""
    steps = round((ramp["to_s"] - ramp["from_s"]) / step_s)
    if steps < 1:
        raise ModelError("the ramp holds no step")
    done = np.clip(np.floor((np.asarray(time_s, dtype=float) - ramp["from_s"]) / step_s + 1e-9), 0, steps)
    return ramp["scale_from"] + (ramp["scale_to"] - ramp["scale_from"]) * done / steps


def drift_course(record, ramp):
    """What a drift run shows: whether lock held from its first rise to the end, and where the codes ran out.

    ramp is {"from_s", "to_s", "scale_from", "scale_to"}. held_pct is how far
    the ramp had moved the DCO, in % of its starting frequency, when lock was
    first lost, or over the whole ramp if it held, and 0 if it never locked.
    Rails, searches and relocks count from the first lock on; a time that did
    not come is None."""
    rows = record.rows
    if len(rows["cycle"]) < 2:
        raise ModelError("the drift record holds too few cycles")
    time, flag, state = rows["time"], rows["lock"], rows["state"]
    if not ramp["to_s"] > ramp["from_s"] or not (ramp["scale_from"] > 0 and ramp["scale_to"] > 0):
        raise ModelError(f"the ramp is not a rise in time between positive scales: {ramp}")
    found = {"locked": False, "first_lock_s": None, "lost_s": None, "held_pct": 0.0, "aux_end": int(rows["aux"][-1]),
             "aux_low": None, "aux_high": None, "aux_rail_s": None, "fine_rail_s": None, "searches": 0, "relocks": 0,
             "cal_fail_s": None, "bands": [], "ramp_done": bool(time[-1] >= ramp["to_s"])}
    failed = np.nonzero(rows["cal_fail"])[0]
    if len(failed):
        found["cal_fail_s"] = float(time[failed[0]])
    risen = np.nonzero(flag)[0]
    if not len(risen):
        return found
    first = int(risen[0])
    found["first_lock_s"] = float(time[first])

    def first_time(mask):
        index = np.nonzero(mask[first:])[0]
        return None if not len(index) else float(time[first + index[0]])

    # loss, searches and relocks after the first lock
    after = flag[first:]
    falls = np.nonzero((after[1:] == 0) & (after[:-1] == 1))[0] + 1
    rises = np.nonzero((after[1:] == 1) & (after[:-1] == 0))[0] + 1
    entries = np.nonzero((state[first + 1:] == STATES["search"]) & (state[first:-1] != STATES["search"]))[0]
    found["searches"] = len(entries)
    found["relocks"] = len(rises)
    found["bands"] = [int(band) for band in dict.fromkeys(rows["band"][first:])]
    aux = rows["aux"][first:]
    found["aux_low"], found["aux_high"] = int(aux.min()), int(aux.max())
    ramping = time >= ramp["from_s"]
    found["aux_rail_s"] = first_time(ramping & ((rows["aux"] == 0) | (rows["aux"] == 15)))
    found["fine_rail_s"] = first_time(ramping & ((rows["fine"] == 0) | (rows["fine"] == 127)))
    if len(falls):
        found["lost_s"] = float(time[first + falls[0]])
        moved = drift_scale(found["lost_s"], ramp)
    else:
        found["locked"] = found["ramp_done"]
        moved = drift_scale(time[-1], ramp)
    found["held_pct"] = float(100 * (moved / ramp["scale_from"] - 1))
    return found


def track_cycles(record):
    """Reference cycles from each entry into Track after a trim to the lock flag's rise; the longest."""
    state, flag = record.rows["state"], record.rows["lock"]
    entries = [k for k in range(1, len(state)) if state[k] == STATES["track"] and state[k - 1] == STATES["trim"]]
    if not entries:
        raise ModelError("the record never enters Track after a trim")
    found = []
    for entry in entries:
        risen = np.nonzero(flag[entry:] == 1)[0]
        if not len(risen):
            raise LockFailure(f"no lock after Track began at cycle {entry}")
        found.append(int(risen[0]))
    return max(found)


def spur_dbc(times, cycles, ref_hz=REF_HZ):
    """Reference spur of a phase record in dBc.

    times and cycles are the output phase on an even grid over a whole
    number of reference periods. The straight-line fit is removed and the
    peak phase deviation beta at the reference frequency gives each sideband
    as beta / 2 of the carrier (narrowband PM)."""
    times = np.asarray(times, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if len(times) < 16 or len(times) != len(cycles) or not np.all(np.isfinite(cycles)):
        raise ModelError("phase record too short, unequal or not finite")
    steps = np.diff(times)
    if np.any(steps <= 0) or np.ptp(steps) > 1e-6 * steps.mean():
        raise ModelError("phase samples are not on an even grid")
    span = steps.mean() * len(times) * ref_hz
    if abs(span - round(span)) > 1e-3 or round(span) < 2:
        raise ModelError(f"phase record spans {span:.4f} reference periods, not a whole number of at least 2")
    slope, intercept = np.polyfit(times - times[0], cycles, 1)
    residual = 2 * math.pi * (cycles - intercept - slope * (times - times[0]))
    beta = 2 * abs(np.mean(residual * np.exp(-2j * math.pi * ref_hz * times)))
    if beta <= 1e-10:
        return -200.0
    return 20 * math.log10(beta / 2)


def open_loop(frequency, g, kp, ki, old_share=0.5):
    """Open-loop gain L of the sampled loop at each frequency (Hz).

    A new code reaches the divider's phase old_share of a reference cycle
    after its sample, so the phase moves by G (a c[k-1] + (1 - a) c[k]) over
    a cycle, and L(z) = G (a / z + 1 - a) C(z) / (z - 1) with C(z) = KP + KI / (1 - 1/z)."""
    if not (g > 0 and kp > 0 and ki >= 0 and 0 <= old_share <= 1):
        raise ModelError(f"loop gains must be positive: G {g}, KP {kp}, KI {ki}, share {old_share}")
    z = np.exp(2j * math.pi * np.asarray(frequency, dtype=float) / REF_HZ)
    control = kp + ki / (1 - 1 / z)
    return g * (old_share / z + 1 - old_share) * control / (z - 1)


def linear_loop(g, kp, ki, old_share=0.5, points=20000):
    """Closed-loop -3 dB bandwidth (Hz) and phase margin (degrees) of the sampled loop."""
    frequency = np.logspace(3, math.log10(REF_HZ / 2 * 0.999), points)
    open_loop_gain = open_loop(frequency, g, kp, ki, old_share)
    closed = np.abs(open_loop_gain / (1 + open_loop_gain))
    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if not len(below):
        raise ModelError("the closed loop never falls 3 dB below the Nyquist frequency")
    bandwidth = float(frequency[below[0]])
    cross = np.nonzero(np.abs(open_loop_gain) < 1)[0]
    if not len(cross):
        raise ModelError("the open loop never falls below unity gain")
    angle = float(np.angle(open_loop_gain[cross[0]], deg=True))
    if angle > 0:
        angle -= 360
    return bandwidth, 180 + angle


# noise runs

# Every second rising edge gives 11 samples a reference cycle at N = 22, so
# the reference's harmonics fold onto multiples of 50 MHz, outside the band.
EDGE_STRIDE = 2
THREE_DB = 10 * math.log10(2)


def time_errors(edges_s, ratio, stride=EDGE_STRIDE):
    """Time errors (s) of every stride-th rising output edge against an even grid at ratio times the reference.

    A missing or doubled edge moves the error by a whole period, so it fails."""
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or len(edges) < 16 or not np.all(np.isfinite(edges)):
        raise ModelError(f"{edges.size} output edges are too few, or one is not finite")
    period = stride / (ratio * REF_HZ)
    errors = edges - edges[0] - period * np.arange(len(edges))
    if np.any(np.abs(np.diff(errors)) > period / 4):
        raise ModelError("an output edge is missing or doubled")
    return errors


def tone_transfer(times_s, errors_s, tones_hz, amplitude_s, origin_s):
    """Complex transfer from the reference's phase to the output's at each tone.

    The reference edges move later by amplitude_s sin(2 pi f (t - origin_s))
    for every tone f. A least-squares fit of an offset, a slope and a sine
    and a cosine per tone to the output's time errors gives a sin + b cos at
    each tone, so the transfer is (a + j b) / amplitude_s, and a lag has a
    negative angle."""
    times = np.asarray(times_s, dtype=float)
    errors = np.asarray(errors_s, dtype=float)
    tones = np.asarray(tones_hz, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 4 * len(tones) + 4:
        raise ModelError("tone fit: times and errors must be one series of equal length, long enough")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise ModelError("tone fit: times must rise and every value must be finite")
    if not len(tones) or np.any(tones <= 0) or len(set(tones)) != len(tones) or not amplitude_s > 0:
        raise ModelError("tone fit: tones must be distinct and positive, with a positive amplitude")
    if (times[-1] - times[0]) * tones.min() < 2:
        raise ModelError("tone fit: the window holds under two periods of the lowest tone")
    since = times - origin_s
    columns = [np.ones_like(since), since - since.mean()]
    for tone in tones:
        columns += [np.sin(2 * math.pi * tone * since), np.cos(2 * math.pi * tone * since)]
    coefficients = np.linalg.lstsq(np.array(columns).T, errors, rcond=None)[0]
    return (coefficients[2::2] + 1j * coefficients[3::2]) / amplitude_s


def gain_db(transfer):
    return 20 * np.log10(np.abs(np.asarray(transfer)))


def bandwidth_from_tones(tones_hz, transfer):
    """-3 dB frequency of a closed loop from its transfer at rising tones.

    The gain in dB is taken as a parabola in log frequency through the first
    tone below -3 dB, the tone before it and one more neighbour, and the
    crossing between the first two is returned. The tones must bracket it."""
    tones = np.asarray(tones_hz, dtype=float)
    gains = gain_db(transfer)
    if len(tones) < 3 or len(gains) != len(tones) or np.any(np.diff(tones) <= 0) or not np.all(np.isfinite(gains)):
        raise ModelError("bandwidth: at least three rising tones with a finite gain each are needed")
    below = np.nonzero(gains < -THREE_DB)[0]
    if not len(below) or below[0] == 0:
        where = "above the highest" if not len(below) else "below the lowest"
        raise ModelError(f"bandwidth: the -3 dB point lies {where} tone ({tones[0] / 1e6:.2f} to "
                         f"{tones[-1] / 1e6:.2f} MHz)")
    index = int(below[0])
    third = index + 1 if index + 1 < len(tones) else index - 2
    points = sorted((index - 1, index, third))
    logs = np.log(tones[points])
    curve = np.polyfit(logs, gains[points] + THREE_DB, 2)
    low, high = math.log(tones[index - 1]), math.log(tones[index])
    roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12 and low <= root.real <= high]
    if len(roots) != 1:
        slope = (gains[index] - gains[index - 1]) / (high - low)
        roots = [low + (-THREE_DB - gains[index - 1]) / slope]
    return float(math.exp(roots[0]))


def effective_gain(tones_hz, transfer, kp, ki, old_share, low=0.01, high=4.0, points=4000):
    """Loop gain G of the linear loop whose closed-loop transfer best matches the measured one at the tones.

    The open loop is G times a shape that KP, KI and old_share fix, so the
    closed loop at every G of a fine log grid from low to high is compared
    with the complex transfer, and the G of least squared difference wins.
    Returns (G, rms of the difference). A best G at either end of the grid fails."""
    tones = np.asarray(tones_hz, dtype=float)
    measured = np.asarray(transfer, dtype=complex)
    if not len(tones) or measured.shape != tones.shape or not np.all(np.isfinite(measured)):
        raise ModelError("effective gain: one finite transfer for each tone is needed")
    shape = open_loop(tones, 1.0, kp, ki, old_share)
    grid = np.geomspace(low, high, points)
    loops = grid[:, None] * shape[None, :]
    misfits = np.mean(np.abs(loops / (1 + loops) - measured[None, :]) ** 2, axis=1)
    best = int(np.argmin(misfits))
    if best in (0, points - 1):
        raise ModelError(f"effective gain: the best G lies at the end of {low} to {high}")
    return float(grid[best]), float(math.sqrt(misfits[best]))


# phase step

MEASURED_EDGE = 4


def record_offsets(record, first):
    """Divider edge minus reference edge (s) of each pair from reference cycle first on, from the ckr and ckp pins.

    The record ends at a reference edge, so a last pair whose divider edge
    was still to come is left out."""
    if not len(record.dividers):
        raise ModelError("the record holds no divider edges")
    references = record.rows["time"][first:]
    references = references[references <= record.dividers[-1] + REF_PERIOD / 4]
    try:
        return loop_measure.pair_offsets(references, record.dividers)
    except loop_measure.MeasurementError as error:
        raise ModelError(f"model record: {error}") from None


def phase_step(program, folder, offset_s, seed=1, cycles=80, extra=None):
    """Record of a start in test mode whose first measured pair has the divider offset_s after ckr.

    A short probe finds the first pair, and the reference edges from the
    measured one on are then moved by the difference."""
    folder = Path(folder)
    first = MEASURED_EDGE - 1
    settings = dict(extra or {}, scenario="step", seed=seed, dco_warm=1, divider_edges=1)
    probe = run_model(program, folder / f"step_probe_{seed}.txt", dict(settings, cycles=MEASURED_EDGE + 2))
    shift = record_offsets(probe, first)[0] - offset_s
    record = run_model(program, folder / f"step_{seed}.txt",
                       dict(settings, cycles=cycles, ref_step_s=f"{shift:.9e}", ref_step_edge=first))
    start = record_offsets(record, first)[0]
    if abs(start - offset_s) > 1e-14:
        raise ModelError(f"the first measured pair is {start * 1e12:.3f} ps apart, not {offset_s * 1e12:.3f}")
    return record


def step_record(blocks, folder, fit_path, presets, ring_hz, offset_s, seed=1, cycles=80):
    """The model's record of a start in test mode, with the first measured pair offset_s apart (see phase_step).

    presets are the logic's parameters (Ratio, BandPreset, FinePreset,
    AuxPreset, KpMant, KpExp, KiShift). The map is scaled so that the preset
    code runs at ring_hz, the frequency that the transistor loop measured
    at its start."""
    program = compile_model(folder, fit_path, f"step_{seed}", dict(presets, TestMode=1))
    scale = ring_hz / code_hz(blocks, presets["BandPreset"], presets["FinePreset"], presets.get("AuxPreset", 8))
    return phase_step(program, folder, offset_s, seed, cycles, {"map_scale": f"{scale:.9f}"})


def lock_pair_s(blocks):
    """ckp minus ckr (s) of a pair at the lock point."""
    return blocks["flip_s"] - blocks["refbuf_delay_s"] + blocks["lock_offset_s"]
