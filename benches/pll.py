#!/usr/bin/env python3
# Vettra model and loop benches
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import jitter  # noqa: E402
import loop_measure  # noqa: E402
import model_lib  # noqa: E402
import ngspice_run  # noqa: E402
from model_lib import LockFailure, ModelError, say  # noqa: E402

RATIOS = (20, 21, 22)
SEEDS = (1, 2)
SCALE_POINTS = 4
WORKERS = 2
LOCK_CYCLES = 1100
EVENT_CYCLE = 1000
RELOCK_CYCLES = 900
STANDBY_CYCLES = 50
WAKE_CYCLES = 400
SPUR_CYCLES = 128
FAILED_US = 1000.0
RESET_RELEASE_S = 2e-9

# register map of the logic
CONTROL = 0x0
STATUS = 0x8
GAIN_LOW = 0xC
GAIN_HIGH = 0xD
GAINS = 0xE
STANDBY_BIT = 0x4
GAIN_FRACTION_BITS = 12
TRACK_KI_SHIFT = 5

# Drift at tt, N = 22: lock with the map scaled to the DCO at -40 C, then ramp it
# to 125 C. A second ramp at the same rate spans only 1 - DRIFT_CUT to 1 + DRIFT_CUT,
# which fine code and aux cover.
DRIFT_CORNERS = ("tt",)
DRIFT_RATIO = 22
DRIFT_FROM_CYCLE = LOCK_CYCLES
DRIFT_CYCLES = 30000
DRIFT_TAIL_CYCLES = 200
DRIFT_CUT = 0.03

# noise run at N = 22, seed 1 and the unscaled map, its windows from
# LOCK_SETTLE_CYCLES after the first lock
NOISE_RATIO = 22
LOCK_SETTLE_CYCLES = 20
JITTER_CYCLES = 5500
JITTER_SEGMENTS = 1
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 25e6
TONE_SETTLE_CYCLES = 50
TONE_CYCLES = 12000
TONES_HZ = (1.2e6, 1.8e6, 2.5e6, 3.3e6, 4.4e6, 6.0e6)
TONE_TAU = 0.25
TONE_MISFIT_LIMIT = 0.5
RESIDUAL_SEGMENTS = 8
SPREAD_DRAWS = 200
PSD_TOP_HZ = 100e6
NOISE_LIMIT_CYCLES = LOCK_CYCLES + LOCK_SETTLE_CYCLES + JITTER_CYCLES + 2 * (TONE_SETTLE_CYCLES + TONE_CYCLES) + 3


def band_step(blocks, target):
    """Ratio of the two fine-64 frequencies that bracket the target."""
    table = model_lib.band_table(blocks)
    bands = sorted(table)
    for faster, slower in zip(bands, bands[1:]):
        if table[faster][1] >= target > table[slower][1]:
            return table[faster][1] / table[slower][1]
    raise ModelError(f"no two measured bands bracket {target / 1e9:.3f} GHz at fine 64")


def lock_plan(blocks):
    """Lock runs: every ratio, the map scaled across one band step, several seeds of starting phase."""
    runs = []
    for n in RATIOS:
        step = band_step(blocks, n * model_lib.REF_HZ)
        for point in range(SCALE_POINTS):
            scale = step ** (point / SCALE_POINTS)
            for seed in SEEDS:
                runs.append({"kind": "lock", "n": n, "scale": scale, "seed": seed})
    return runs


def plusargs(run):
    """Plusargs of one run; the event runs write the control register at EVENT_CYCLE."""
    settings = {"scenario": run["kind"], "seed": run["seed"], "map_scale": f"{run['scale']:.9f}"}
    if run["kind"] == "lock":
        settings["cycles"] = LOCK_CYCLES
    elif run["kind"] == "relock":
        settings.update({"cycles": EVENT_CYCLE + RELOCK_CYCLES,
                         "write0_cycle": EVENT_CYCLE, "write0_addr": CONTROL, "write0_data": run.get("to", 22) - 20})
    elif run["kind"] == "standby":
        wake = EVENT_CYCLE + STANDBY_CYCLES
        settings.update({"cycles": wake + WAKE_CYCLES,
                         "write0_cycle": EVENT_CYCLE, "write0_addr": CONTROL, "write0_data": STANDBY_BIT | 2,
                         "write1_cycle": wake, "write1_addr": CONTROL, "write1_data": 2})
    elif run["kind"] == "drift":
        ramp = drift_ramp(run)
        settings.update({"cycles": DRIFT_FROM_CYCLE + run["ramp_cycles"] + DRIFT_TAIL_CYCLES, "lock_by": DRIFT_FROM_CYCLE,
                         "dco_drift_scale": f"{run['scale_to']:.9f}", "dco_drift_from_ns": f"{ramp['from_s'] * 1e9:.3f}",
                         "dco_drift_to_ns": f"{ramp['to_s'] * 1e9:.3f}"})
    if run["kind"] == "noise":
        settings.update({"scenario": "noise", "cycles": NOISE_LIMIT_CYCLES, "noise": 1,
                         "lock_settle": LOCK_SETTLE_CYCLES, "jitter_cycles": JITTER_CYCLES,
                         "tone_settle": TONE_SETTLE_CYCLES, "tone_cycles": TONE_CYCLES,
                         "edge_stride": model_lib.EDGE_STRIDE, "ref_tone_s": f"{run['tone_s']:.6e}",
                         "lock_by": LOCK_CYCLES})
        settings.update({f"ref_tone{index}_hz": f"{tone:.6e}" for index, tone in enumerate(TONES_HZ)})
        for index, address in enumerate((GAINS, GAIN_LOW, GAIN_HIGH)):
            settings[f"read{index}_cycle"] = LOCK_CYCLES
            settings[f"read{index}_addr"] = address
    if run.get("spur"):
        settings.update({"phase_from": LOCK_CYCLES - SPUR_CYCLES - 16, "phase_to": LOCK_CYCLES - 16})
        for index, address in enumerate((GAIN_LOW, GAIN_HIGH, GAINS, STATUS)):
            settings[f"read{index}_cycle"] = LOCK_CYCLES - 8
            settings[f"read{index}_addr"] = address
    return settings


def event_time(record, run):
    """Time of the event that a run's lock is measured from. An event run must be locked when it comes."""
    if run["kind"] == "lock":
        return RESET_RELEASE_S
    if record.rows["lock"][EVENT_CYCLE] != 1:
        raise LockFailure(f"not locked when the {run['kind']} run's event comes at cycle {EVENT_CYCLE}")
    cycle = EVENT_CYCLE if run["kind"] == "relock" else EVENT_CYCLE + STANDBY_CYCLES
    return record.rows["time"][cycle]


def old_share_of(blocks):
    """Share of a cycle that the old code drives the divider's phase.

    That is half a cycle, plus the DCO's lag and the prescaler's delay."""
    return 0.5 + (blocks["lag_s"] + blocks["prescaler_delay_s"]) / model_lib.REF_PERIOD


def describe(run):
    ratio = f"{run['n']} to {run.get('to', 22)}" if run["kind"] == "relock" else f"{run['n']}"
    scale = f"map x {run['scale']:.5f}"
    if run["kind"] == "drift":
        scale += f" to {run['scale_to']:.5f} over {run['ramp_cycles']} cycles"
    return f"{run['kind']} N = {ratio}, {scale}, seed {run['seed']}"


def drift_ramp(run):
    """The ramp of a drift run, in the form that model_lib.drift_course takes."""
    start = model_lib.FIRST_EDGE_S + DRIFT_FROM_CYCLE * model_lib.REF_PERIOD
    return {"from_s": start, "to_s": start + run["ramp_cycles"] * model_lib.REF_PERIOD,
            "scale_from": run["scale"], "scale_to": run["scale_to"]}


def drift_plan(blocks):
    """The full drift from -40 to 125 C and the cut one, or none where the blocks hold no drift runs.

    Both ramps move the scale by one rate, in ppm of the log per cycle, set by
    DRIFT_CYCLES for the full one."""
    if "drift" not in blocks:
        return []
    drift = blocks["drift"]
    middle = blocks["map"][model_lib.DRIFT_CODE]
    cold, hot = drift["cold_hz"] / middle, drift["hot_hz"] / middle
    if not 0 < cold < hot:
        raise ModelError(f"the DCO is not faster at {drift['hot_c']:g} C than at {drift['cold_c']:g} C")
    rate = math.log(hot / cold) / DRIFT_CYCLES
    cut = round(math.log((1 + DRIFT_CUT) / (1 - DRIFT_CUT)) / rate)
    return [{"kind": "drift", "n": DRIFT_RATIO, "scale": cold, "scale_to": hot, "ramp_cycles": DRIFT_CYCLES,
             "seed": SEEDS[0], "label": "drift"},
            {"kind": "drift", "n": DRIFT_RATIO, "scale": 1 - DRIFT_CUT, "scale_to": 1 + DRIFT_CUT, "ramp_cycles": cut,
             "seed": SEEDS[0], "label": "drift_cut"}]


def drift_figures(runs, blocks):
    """Figures of the drift runs: lock held or not, and where the codes ran out."""
    drift = blocks["drift"]
    middle = blocks["map"][model_lib.DRIFT_CODE]
    fastest = blocks["map"][model_lib.DRIFT_FASTEST]
    figures = {"drift_ratio": drift["hot_hz"] / drift["cold_hz"], "drift_cold_scale": drift["cold_hz"] / middle,
               "drift_hot_scale": drift["hot_hz"] / middle,
               "drift_fastest_cold_ghz": drift["cold_fastest_hz"] / 1e9,
               "drift_fastest_cold_model_ghz": fastest * drift["cold_hz"] / middle / 1e9}
    say(f"model: at fine 64 and aux 8 the fastest band runs at {drift['cold_fastest_hz'] / 1e9:.4f} GHz at "
        f"{drift['cold_c']:g} C, and the map scaled by band {model_lib.DRIFT_CODE[0]} puts it at "
        f"{figures['drift_fastest_cold_model_ghz']:.4f} GHz, against {DRIFT_RATIO * model_lib.REF_HZ / 1e9:.2f} GHz")
    for run in runs:
        if run["kind"] != "drift":
            continue
        label = run["label"]
        if run.get("error"):
            say(f"model: {describe(run)} stopped, so its figures are not printed: {run['error']}")
            continue
        course = model_lib.drift_course(run["record"], drift_ramp(run))
        figures[f"{label}_locked"] = int(course["locked"])
        figures[f"{label}_held_pct"] = course["held_pct"]
        figures[f"{label}_aux_end"] = course["aux_end"]
        figures[f"{label}_searches"] = course["searches"]
        figures[f"{label}_relocks"] = course["relocks"]
        figures[f"{label}_cal_fail"] = int(course["cal_fail_s"] is not None)
        for key in ("aux_low", "aux_high"):
            if course[key] is not None:
                figures[f"{label}_{key}"] = course[key]
        ramp = drift_ramp(run)
        for key in ("aux_rail", "fine_rail"):
            if course[f"{key}_s"] is not None:
                moved = model_lib.drift_scale(course[f"{key}_s"], ramp) / ramp["scale_from"] - 1
                figures[f"{label}_{key}_pct"] = 100 * moved
        say(f"model: {describe(run)}: " + drift_story(course, ramp))
    return figures


def drift_story(course, ramp):
    """One line on a drift run's course, for the log."""
    def at(seconds):
        moved = 100 * (model_lib.drift_scale(seconds, ramp) / ramp["scale_from"] - 1)
        return f"{seconds * 1e6:.2f} us ({moved:+.2f} %)"

    if course["first_lock_s"] is None:
        if course["cal_fail_s"] is not None:
            return f"never locked, cal_fail at {course['cal_fail_s'] * 1e6:.2f} us"
        return "never locked"
    parts = [f"first lock at {course['first_lock_s'] * 1e6:.2f} us"]
    if course["aux_rail_s"] is not None:
        parts.append(f"aux at a rail at {at(course['aux_rail_s'])}")
    if course["fine_rail_s"] is not None:
        parts.append(f"fine code at a rail at {at(course['fine_rail_s'])}")
    if course["lost_s"] is not None:
        parts.append(f"lock lost at {at(course['lost_s'])}")
    parts.append(f"{course['searches']} searches and {course['relocks']} relocks after the first lock, "
                 f"bands {' '.join(map(str, course['bands']))}, aux {course['aux_low']} to {course['aux_high']}, "
                 f"ending at {course['aux_end']}")
    if course["cal_fail_s"] is not None:
        parts.append(f"cal_fail at {course['cal_fail_s'] * 1e6:.2f} us")
    parts.append("lock held to the end" if course["locked"] else "lock not held")
    return ", ".join(parts)


def plan_runs(blocks):
    """The noise runs, lock runs, then relock from N = 20 and wake-up from standby at two seeds each.

    The first N = 22 run at the unscaled map also holds the spur window and
    reads back the trimmed gains. The four noise runs are the longest, so they
    start first, and they are left out when the blocks hold no noise estimates.
    They differ only in the tones, a pair of opposite signs at full size and
    a pair at half size."""
    runs = []
    if "dco_noise" in blocks and "edge_noise" in blocks:
        for size in (1.0, 0.5):
            for sign in (1, -1):
                runs.append({"kind": "noise", "n": NOISE_RATIO, "scale": 1.0, "seed": SEEDS[0],
                             "tone_s": sign * size * TONE_TAU * blocks["tau_s"]})
    runs += lock_plan(blocks)
    for run in runs:
        run["spur"] = run["kind"] == "lock" and run["n"] == 22 and run["scale"] == 1.0 and run["seed"] == SEEDS[0]
    scales = sorted({run["scale"] for run in runs if run["n"] == 20})
    for seed in SEEDS[:2]:
        for scale in (scales[0], scales[len(scales) // 2]):
            runs.append({"kind": "relock", "n": 20, "scale": scale, "seed": seed})
        runs.append({"kind": "standby", "n": 22, "scale": 1.0, "seed": seed})
    return runs


def execute(runs, programs, folder, kept=("drift",)):
    """Run every plan on WORKERS cores; each run gets its record.

    A run of a kind in kept that stops on an error keeps it as its "error" and
    gets no record, so that the other runs' figures still print."""
    folder = Path(folder) / "records"
    folder.mkdir(parents=True, exist_ok=True)

    def one(index):
        run = runs[index]
        try:
            return model_lib.run_model(programs[run["n"]], folder / f"{run['kind']}_{index:03d}.txt", plusargs(run))
        except ModelError as error:
            if run["kind"] not in kept:
                raise
            run["error"] = str(error)
            return None

    with ThreadPoolExecutor(WORKERS) as pool:
        for run, record in zip(runs, pool.map(one, range(len(runs)))):
            run["record"] = record


def judge(runs, blocks):
    """Figures and failure lines from the runs' records."""
    figures, failures, times, tracks = {}, [], {"lock": [], "relock": [], "standby": []}, []
    for run in runs:
        if run["kind"] in ("noise", "drift"):
            continue
        record = run["record"]
        final_ratio = run.get("to", 22) if run["kind"] == "relock" else run["n"]
        try:
            elapsed = model_lib.lock_time(record, event_time(record, run), final_ratio)
            times[run["kind"]].append(elapsed)
            if run["kind"] != "standby":
                tracks.append(model_lib.track_cycles(record))
            say(f"  {describe(run)}: {elapsed * 1e6:.2f} us")
        except LockFailure as error:
            run["failure"] = str(error)
            failures.append(f"{describe(run)}: {error}")
            say(f"  {describe(run)}: FAILED, {error}")

    for kind, name in (("lock", "lock_us"), ("relock", "relock_us"), ("standby", "standby_us")):
        failed = any(run.get("failure") for run in runs if run["kind"] == kind)
        figures[name] = FAILED_US if failed else max(times[kind]) * 1e6
    if tracks:
        figures["track_cycles"] = max(tracks)

    # trim, true G, linear loop and spur at N = 22
    # A run that never locked has no trim to read, so those figures stay unprinted and
    # their rows fail as not measured, while the lock figures above still print.
    spur_run = next(run for run in runs if run.get("spur"))
    if spur_run.get("failure"):
        say("model: the N = 22 run that holds the spur window and the trim readback did not lock, "
            "so trim_g, true_g, the linear loop and spur_dbc are not printed")
        return figures, failures
    values = spur_run["record"].values
    figures["trim_g"], kp = trimmed_gains(values)
    figures["true_g"] = true_gain(values, blocks, 22 * model_lib.REF_HZ)
    bandwidth, margin = model_lib.linear_loop(figures["true_g"], kp, kp / 2 ** TRACK_KI_SHIFT, old_share_of(blocks))
    figures["linear_bandwidth_mhz"] = bandwidth / 1e6
    figures["linear_margin_deg"] = margin
    figures["spur_dbc"] = model_lib.spur_dbc(*spur_run["record"].phase)
    return figures, failures


def read_back(values, address):
    if f"read_{address}" not in values:
        raise ModelError(f"register {address} was not read back")
    return int(values[f"read_{address}"])


def trimmed_gains(values):
    """Trimmed G and KP from the read-back registers."""
    trim_g = (read_back(values, GAIN_HIGH) * 256 + read_back(values, GAIN_LOW)) / 2 ** GAIN_FRACTION_BITS
    gains = read_back(values, GAINS)
    return trim_g, (gains & 0x1F) * 2.0 ** -(gains >> 5)


def true_gain(values, blocks, carrier_hz):
    """The model's own G at the run's end, from its fine gain and the TDC's tau."""
    return values["fine_gain_hz"] * model_lib.REF_PERIOD / (carrier_hz * blocks["tau_s"])


def window(record, first, cycles):
    """Mask of the output edges from reference cycle first over the next cycles."""
    rows = record.rows["time"]
    if first < 0 or first + cycles >= len(rows):
        raise ModelError(f"the record ends before cycles {first} to {first + cycles}")
    return (record.edges >= rows[first]) & (record.edges < rows[first + cycles])


def loop_fit(transfer, kp, ki, old_share):
    """Effective G, bandwidth (Hz), phase margin and misfit of the linear loop fitted to the tones.

    A misfit above TONE_MISFIT_LIMIT, in units of the transfer, fails."""
    g, misfit = model_lib.effective_gain(TONES_HZ, transfer, kp, ki, old_share)
    if misfit > TONE_MISFIT_LIMIT:
        raise ModelError(f"the linear loop does not fit the tones (rms difference {misfit:.3f})")
    bandwidth, margin = model_lib.linear_loop(g, kp, ki, old_share)
    return {"g": g, "bandwidth": bandwidth, "margin": margin, "misfit": misfit}


def bandwidth_spread(transfer, psd, duration_s, amplitude_s, gains, draws=SPREAD_DRAWS):
    """Relative rms spread of the fitted bandwidth that the output's own noise leaves in the tones.

    The fit's sine and cosine each carry noise of variance S(f) / T from a
    one-sided time-error PSD S over a window T, drawn here from a fixed seed.
    gains is (KP, KI, old_share)."""
    frequency, density = psd
    sigma = np.sqrt(np.interp(TONES_HZ, frequency, density) / duration_s) / amplitude_s
    random = np.random.default_rng(1)
    found = []
    for _ in range(draws):
        noise = random.standard_normal(len(TONES_HZ)) + 1j * random.standard_normal(len(TONES_HZ))
        try:
            found.append(loop_fit(transfer + sigma * noise, *gains)["bandwidth"])
        except ModelError:
            continue
    if len(found) < draws // 2:
        raise ModelError("the output's noise leaves the loop fit at the end of its range in most draws")
    return float(np.std(found) / np.mean(found))


def tone_residual(times_s, response_s, transfer, amplitude_s, origin_s):
    """What is left of a tone window's response once the fitted tones are taken out."""
    since = np.asarray(times_s, dtype=float) - origin_s
    fitted = np.zeros_like(since)
    for tone, value in zip(TONES_HZ, transfer):
        fitted += amplitude_s * (value.real * np.sin(2 * math.pi * tone * since)
                                 + value.imag * np.cos(2 * math.pi * tone * since))
    return np.asarray(response_s, dtype=float) - fitted


def noise_figures(full, full_mirror, half, half_mirror, blocks, old_share):
    """Jitter, bandwidth, phase margin and the budget's record from the noise runs.

    The four runs share every seed and differ only in the tones: a pair of
    opposite signs at full size and a pair at half size, each over the same
    cycles. Half a pair's difference is the response to its tones with the
    noise that the runs share taken out. The bandwidth and the margin are
    those of the linear loop whose G makes its closed loop best match the
    transfer measured at the full tones with the trimmed KP and KI, so that
    G is the effective gain in lock, with the TDC's gain there in it. The
    halving check is the bandwidth's change, in %, at the half tones. Both
    sizes are measured over the same cycles, because the loop's gain
    wanders with the noise by more than the check's limit between windows
    that follow each other."""
    runs = (full, full_mirror, half, half_mirror)
    record = full["record"]
    values = record.values
    for each in runs:
        if "lock_cycle" not in each["record"].values:
            raise LockFailure(f"a noise run did not lock within {LOCK_CYCLES} cycles")
    keys = ("lock_cycle", "window_from", "tone_edge")
    if any(int(values[key]) != int(each["record"].values[key]) for key in keys for each in runs):
        raise ModelError("the noise runs part before their tones, so their seeds do not line up")
    first, tone_edge = (int(values[key]) for key in keys[1:])
    end = tone_edge + TONE_SETTLE_CYCLES + TONE_CYCLES
    for each in runs:
        rows = each["record"].rows
        if len(rows["cycle"]) <= end or np.any(rows["lock"][first:end] != 1):
            raise LockFailure("a noise run lost lock, or ended, within its windows")
    amplitude = full["tone_s"]
    if not (amplitude > 0 and full_mirror["tone_s"] == -amplitude and half["tone_s"] == amplitude / 2
            and half_mirror["tone_s"] == -amplitude / 2):
        raise ModelError("the noise runs need tones of one size and opposite signs, and a pair at half that size")
    trim_g, kp = trimmed_gains(values)
    gains = (kp, kp / 2 ** TRACK_KI_SHIFT, old_share)
    errors = model_lib.time_errors(record.edges, NOISE_RATIO)
    rate = NOISE_RATIO * model_lib.REF_HZ / model_lib.EDGE_STRIDE

    # jitter over the window without modulation
    quiet = window(record, first, JITTER_CYCLES)
    psd = jitter.time_error_psd(errors[quiet], rate, JITTER_SEGMENTS)
    jitter_s = jitter.rms_jitter_s(*psd, JITTER_LOW_HZ, JITTER_HIGH_HZ)

    # transfer at the tones, at full and at half size, from half of each pair's difference
    origin = model_lib.FIRST_EDGE_S + tone_edge * model_lib.REF_PERIOD
    fits = []
    for label, run, mirror in (("full", full, full_mirror), ("half", half, half_mirror)):
        ours = model_lib.time_errors(run["record"].edges, NOISE_RATIO)
        mirrored = model_lib.time_errors(mirror["record"].edges, NOISE_RATIO)
        size = run["tone_s"]

        # The last edge before the records end can fall on either side of it.
        mask = window(run["record"], tone_edge + TONE_SETTLE_CYCLES, TONE_CYCLES)
        common = min(len(ours), len(mirrored))
        if np.count_nonzero(mask[common:]) > NOISE_RATIO // model_lib.EDGE_STRIDE:
            raise ModelError("the mirrored noise run ends before its tone window")
        mask = mask[:common]
        times = run["record"].edges[:common][mask]
        response = (ours[:common][mask] - mirrored[:common][mask]) / 2
        transfer = model_lib.tone_transfer(times, response, TONES_HZ, size, origin)
        residual = tone_residual(times, response, transfer, size, origin)
        fits.append(dict(loop_fit(transfer, *gains), transfer=transfer,
                         psd=jitter.time_error_psd(residual, rate, RESIDUAL_SEGMENTS)))
        say(f"model: tones at {label} size, {size * 1e12:.2f} ps: " + ", ".join(
            f"{tone / 1e6:.1f} MHz {gain:+.2f} dB {math.degrees(math.atan2(value.imag, value.real)):.0f} deg"
            for tone, gain, value in zip(TONES_HZ, model_lib.gain_db(transfer), transfer)))
        say(f"model: loop fitted at {label} size: G {fits[-1]['g']:.4f}, "
            f"{fits[-1]['bandwidth'] / 1e6:.3f} MHz, {fits[-1]['margin']:.1f} deg, misfit {fits[-1]['misfit']:.3f}")
        try:
            between = model_lib.bandwidth_from_tones(TONES_HZ, transfer)
            say(f"model: -3 dB between the tones themselves at {between / 1e6:.3f} MHz")
        except ModelError as error:
            say(f"model: {error}")
    spread = bandwidth_spread(fits[0]["transfer"], fits[0]["psd"], TONE_CYCLES * model_lib.REF_PERIOD,
                              amplitude, gains)
    spread_half = bandwidth_spread(fits[1]["transfer"], fits[1]["psd"], TONE_CYCLES * model_lib.REF_PERIOD,
                                   amplitude / 2, gains)
    change = 100 * (fits[1]["bandwidth"] / fits[0]["bandwidth"] - 1)
    figures = {"jitter_ps": jitter_s * 1e12, "modulation_ps": amplitude * 1e12,
               "bandwidth_mhz": fits[0]["bandwidth"] / 1e6, "bandwidth_half_mhz": fits[1]["bandwidth"] / 1e6,
               "bandwidth_change_pct": change, "bandwidth_halving_pct": abs(change),
               "bandwidth_spread_pct": 100 * spread, "bandwidth_half_spread_pct": 100 * spread_half,
               "effective_g": fits[0]["g"], "tone_misfit": fits[0]["misfit"],
               "phase_margin_deg": fits[0]["margin"]}
    say(f"model: noise run locked at cycle {int(values['lock_cycle'])}; trim G {trim_g:.4f}, KP {kp:.5f}; "
        f"bandwidth {change:+.2f} % at half the tones; jitter {jitter_s * 1e12:.2f} ps from "
        f"{JITTER_LOW_HZ / 1e3:g} kHz to {JITTER_HIGH_HZ / 1e6:g} MHz, an estimate, because the noise sources are")

    # record for the budget
    carrier = NOISE_RATIO * model_lib.REF_HZ
    shown = psd[0] <= PSD_TOP_HZ
    budget = {"corner": ngspice_run.corner()["corner"], "carrier_hz": carrier, "ref_hz": model_lib.REF_HZ,
              "ratio": NOISE_RATIO, "tau_s": blocks["tau_s"], "fine_hz_per_lsb": values["fine_gain_hz"],
              "true_g": true_gain(values, blocks, carrier),
              "trim_g": trim_g, "kp": gains[0], "ki": gains[1], "effective_g": fits[0]["g"],
              "old_share": old_share, "dco": blocks["dco_noise"], "edges": blocks["edge_noise"],
              "jitter_ps": jitter_s * 1e12, "sample_rate_hz": rate,
              "model_psd": {"frequency_hz": psd[0][shown].tolist(),
                            "phase_rad2_per_hz": jitter.phase_psd(psd[1][shown], carrier).tolist()}}
    return figures, budget


def model_figures(blocks, folder, logic=None):
    """Fit the model to the blocks, run every case and return its figures and failures."""
    folder = Path(folder)
    fit = folder / "vettra_fit.sv"
    fit.write_text(model_lib.fit_source(blocks))
    programs = {n: model_lib.compile_model(folder / "build", fit, f"model_n{n}", {"Ratio": n - 20}, logic)
                for n in RATIOS}
    runs = plan_runs(blocks) + drift_plan(blocks)
    say(f"model: {len(runs)} runs on {WORKERS} cores")
    execute(runs, programs, folder)
    figures, failures = judge(runs, blocks)
    if "drift" in blocks:
        figures.update(drift_figures(runs, blocks))

    # noise figures at N = 22
    noise_runs = [run for run in runs if run["kind"] == "noise"]
    if len(noise_runs) != 4:
        failures.append(f"noise run: left out, because a noise estimate failed: {blocks.get('noise_failure')}")
        return figures, failures
    try:
        noise, budget = noise_figures(*noise_runs, blocks, old_share_of(blocks))
    except (ModelError, ValueError) as error:
        failures.append(f"noise run: {error}")
        say(f"model: noise run: {error}; jitter, bandwidth and phase margin are not printed")
        return figures, failures
    figures.update(noise)
    (folder / "noise.json").write_text(json.dumps(budget, indent=1))
    return figures, failures


FORMATS = (("lock_us", "{:.3f}"), ("relock_us", "{:.3f}"), ("standby_us", "{:.3f}"), ("track_cycles", "{:d}"),
           ("trim_g", "{:.4f}"), ("true_g", "{:.4f}"), ("linear_bandwidth_mhz", "{:.3f}"),
           ("linear_margin_deg", "{:.2f}"), ("spur_dbc", "{:.2f}"), ("jitter_ps", "{:.3f}"),
           ("modulation_ps", "{:.3f}"), ("bandwidth_mhz", "{:.3f}"), ("bandwidth_half_mhz", "{:.3f}"),
           ("bandwidth_change_pct", "{:.2f}"), ("bandwidth_halving_pct", "{:.2f}"), ("bandwidth_spread_pct", "{:.2f}"),
           ("bandwidth_half_spread_pct", "{:.2f}"), ("effective_g", "{:.4f}"), ("tone_misfit", "{:.3f}"),
           ("phase_margin_deg", "{:.2f}"), ("drift_locked", "{:d}"), ("drift_ratio", "{:.4f}"),
           ("drift_cold_scale", "{:.4f}"), ("drift_hot_scale", "{:.4f}"), ("drift_held_pct", "{:.2f}"),
           ("drift_aux_end", "{:d}"), ("drift_aux_low", "{:d}"), ("drift_aux_high", "{:d}"),
           ("drift_aux_rail_pct", "{:.2f}"), ("drift_fine_rail_pct", "{:.2f}"), ("drift_searches", "{:d}"),
           ("drift_relocks", "{:d}"), ("drift_cal_fail", "{:d}"), ("drift_fastest_cold_ghz", "{:.4f}"),
           ("drift_fastest_cold_model_ghz", "{:.4f}"), ("drift_cut_locked", "{:d}"), ("drift_cut_held_pct", "{:.2f}"),
           ("drift_cut_aux_end", "{:d}"), ("drift_cut_aux_low", "{:d}"), ("drift_cut_aux_high", "{:d}"),
           ("drift_cut_aux_rail_pct", "{:.2f}"), ("drift_cut_fine_rail_pct", "{:.2f}"), ("drift_cut_searches", "{:d}"),
           ("drift_cut_relocks", "{:d}"), ("drift_cut_cal_fail", "{:d}"), ("drift_dco_cpu_min", "{:.2f}"),
           ("lock_offset_lsb", "{:.3f}"), ("dco_noise_fit_db", "{:.3f}"), ("blocks_cpu_min", "{:.2f}"),
           ("icarus_cpu_min", "{:.2f}"))


def model_bench():
    here = ngspice_run.corner()
    folder = Path(here["dir"])
    say(f"model: corner {here['corner']}; the lock, relock, standby and spur runs have noise off (TDC and "
        "fine-code quantization only), the noise run at N = 22 has every noise source on")
    before = model_lib.children_cpu_s()
    blocks = model_lib.measure_blocks(folder / "blocks")
    blocks_min = (model_lib.children_cpu_s() - before) / 60
    drift_min = None
    if here["corner"] in DRIFT_CORNERS:
        before = model_lib.children_cpu_s()
        blocks.update(model_lib.measure_drift(folder / "blocks" / "drift"))
        drift_min = (model_lib.children_cpu_s() - before) / 60
    else:
        say(f"model: no drift case at {here['corner']}, which sits at one end of the temperature range")
    readable = dict(blocks, map={",".join(map(str, code)): hz for code, hz in sorted(blocks["map"].items())})
    (folder / "blocks.json").write_text(json.dumps(readable, indent=1))
    before = model_lib.children_cpu_s()
    figures, failures = model_figures(blocks, folder)
    figures["blocks_cpu_min"] = blocks_min
    figures["lock_offset_lsb"] = blocks["lock_offset_s"] / blocks["tau_s"]
    if "dco_noise" in blocks:
        figures["dco_noise_fit_db"] = blocks["dco_noise"]["fit_error_db"]
    if drift_min is not None:
        figures["drift_dco_cpu_min"] = drift_min
    figures["icarus_cpu_min"] = (model_lib.children_cpu_s() - before) / 60
    if failures:
        say(f"model: {len(failures)} runs failed; their figures print as {FAILED_US:g}")
    for name, form in FORMATS:
        if name in figures:
            print(f"{name} = " + form.format(figures[name]))
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 0


# loop bench
LOOP_RATIO = 22
STEP_LSB = 8
SETTLE_LSB = 2
SETTLED_CYCLES = 10
KPG_TARGET = 0.215
LOOP_KI_SHIFT = 5
LOAD_FLOPS = 16
LOAD_WIRE_F = 100e-15
LOOP_STEP_S = dco_lib.STEP_S
FIRST_EDGE_S = model_lib.FIRST_EDGE_S
REFERENCE_EDGE_S = 200e-12
RESET_LEAD_S = 3e-9
LEAD_IN_CYCLES = 8
RELEASE_EDGE = LEAD_IN_CYCLES + 2
MEASURED_EDGE = LEAD_IN_CYCLES + 3
LOCK_WITHIN_CYCLES = 80
TAIL_CYCLES = 21
RING_SETTLE_S = 5e-9
POWER_WINDOW_S = 0.5e-6
MODEL_STEP_CYCLES = 80
ERROR_BITS = [f"err{bit}" for bit in range(7, -1, -1)]
LOCK_LIMIT = 3

# The first divider cycle after reset divides by 10 in each prescaler cycle,
# so the measured divider edge comes 10 ring periods after the one before it.
FIRST_CYCLE_PERIODS = 10
RING_SPAN_PERIODS = 6
PLACED_WITHIN_LSB = 0.5


def loop_ratio():
    text = os.environ.get("VETTRA_N", str(LOOP_RATIO))
    if not text.isdigit() or int(text) not in RATIOS:
        raise ModelError(f"VETTRA_N = {text} is not one of {RATIOS}")
    return int(text)


def loop_gain(gain_hz, frequency, tau):
    """G, the TDC LSBs of phase that one fine LSB moves in one reference cycle."""
    return gain_hz * model_lib.REF_PERIOD / (frequency * tau)


def gains(g):
    """M and E of KP = M 2^-E nearest KPG_TARGET / G, with M 16..31 and E 1..7."""
    if not g > 0:
        raise ModelError(f"loop gain G = {g} is not positive")
    wanted = KPG_TARGET / g
    _, mant, exp = min((abs(m * 2.0 ** -e - wanted), m, e) for m in range(16, 32) for e in range(1, 8))
    return mant, exp


def step_offset(blocks, step_lsb=STEP_LSB):
    """Pair offset from the flip (s) of a first pair step_lsb LSBs from the lock point, toward the flip."""
    return blocks["lock_offset_s"] + step_lsb * blocks["tau_s"]


def build_logic(folder, settings):
    """The co-simulated logic with the presets as -G overrides."""
    overrides = [f"-G{name}={value}" for name, value in settings.items()]
    say(f"loop: building the logic with {' '.join(overrides)}")
    done = subprocess.run(["bash", str(model_lib.ROOT / "scripts/build_cosim.sh"), str(folder), *overrides],
                          stdout=sys.stderr, stderr=sys.stderr)
    library = Path(folder) / "vettra_cosim.so"
    if done.returncode != 0 or not library.is_file():
        raise ModelError(f"the logic build failed (exit {done.returncode})")
    return library


def serializer_load(folder):
    """Switched capacitance of the serializer's 16 clock pins, from one rising edge.

    The loop deck loads ck_tx with this capacitance in place of the 16
    flip-flops, which would add a third to the cost of every time step. The
    duty bench keeps the flip-flops themselves."""
    flops = "\n".join(f"Xpin{index} pins 0 0 0 vload vload q{index} sky130_fd_sc_hd__dfxtp_1"
                      for index in range(LOAD_FLOPS))
    period = 1 / (RATIOS[-1] * model_lib.REF_HZ)
    body = f"""
Vload vload 0 {{vdd}}
Vclock pins 0 pulse(0 {{vdd}} 0.2n 80p 80p {period / 2 - 80e-12:.4e} {period:.4e})
{flops}
.control
set num_threads=1
tran 5p {0.2e-9 + 3 * period:.4e}
meas tran charge integ i(vclock) from={0.2e-9 + 2 * period:.4e} to={0.2e-9 + 2.5 * period:.4e}
echo "pin_charge = $&charge"
.endc
"""
    values = ngspice_run.run("serializer_load", body, standard_cells=True, folder=folder)
    charge = values.get("pin_charge")
    if charge is None or not charge < 0:
        raise ngspice_run.SimulationFailed(f"no charge into the clock pins ({charge})")
    return -charge / ngspice_run.corner()["vdd"]


def edge_time(index):
    return FIRST_EDGE_S + index * model_lib.REF_PERIOD


def reference_head(vdd):
    """Reference pulses up to the edge that releases the divider, then low."""
    points = [(0.0, 0.0)]
    for index in range(RELEASE_EDGE + 1):
        rise, fall = edge_time(index), edge_time(index) + model_lib.REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE_S, vdd), (fall, vdd), (fall + REFERENCE_EDGE_S, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


# The run's stop conditions and measures read ckp, div_d, ckv, ref_in and
# lock, so they must be among the saved vectors.
LOOP_SAVED = ["v(xtop.ckr)", "v(ref_in)", "v(xtop.ckp)", "v(xtop.div_d)", "v(xtop.ckv_p)", "v(xtop.ckv_n)",
              "v(lock)", *[f"v({bit})" for bit in ERROR_BITS], "i(vdd)"]


def loop_deck(library, load, flip, offset_s):
    """The whole transistor deck and the control script that steers its run.

    The logic's outputs read 0 until its first evaluation, so the operating
    point is standby and the DCO wakes when the logic's reset state reaches
    it. Reset is held for LEAD_IN_CYCLES while the ring settles. The run then
    stops once the divider edge before the measured one has passed, predicts
    the measured edge from it and the ring's period, and places the next
    reference edge so that the pair lies offset_s from the flip (positive
    when the reference leads). It stops again when the lock flag rises, and
    ends TAIL_CYCLES later, or LOCK_WITHIN_CYCLES after the measured edge
    when the flag never rises."""
    here = ngspice_run.corner()
    vdd = here["vdd"]
    half = vdd / 2
    period = model_lib.REF_PERIOD
    release = edge_time(RELEASE_EDGE)
    measured = edge_time(MEASURED_EDGE)
    give_up = measured + LOCK_WITHIN_CYCLES * period
    width = period / 2 - REFERENCE_EDGE_S
    record = lambda name: f'echo "{name} = $&{name}" >> values.txt'  # noqa: E731
    now = "let now = time[length(time) - 1]"
    return f"""
.include {model_lib.ROOT}/spice/vettra_top.spice

* logic and its bridges
.model vettra_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model vettra_cosim d_cosim(simulation="{library}" delay=0.5n)
.model vettra_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=100p t_fall=100p)

* supply
Vdd vdd 0 {{vdd}}

* reference through 50 ohm; the tail source is set at the first divider edge
Vref_head ref_head 0 {reference_head(vdd)}
Vref_tail ref_src ref_head pulse(0 {vdd:g} 1 {REFERENCE_EDGE_S:.3g} {REFERENCE_EDGE_S:.3g} {width:.6e} {period:.6e})
Rref ref_src ref_in 50
Vrst rst_n 0 pwl(0 0 {edge_time(LEAD_IN_CYCLES) - RESET_LEAD_S:.6e} 0 {edge_time(LEAD_IN_CYCLES) - RESET_LEAD_S + 200e-12:.6e} {{vdd}})

Xtop vdd 0 ref_in rst_n ck_tx lock {' '.join(ERROR_BITS)} vettra_top

* serializer load, its 16 clock pins and wire
Cserializer_pins ck_tx 0 {load:.4e}
Cwire_ck_tx ck_tx 0 {LOAD_WIRE_F:.4e}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* XSPICE cuts trtol to 1 when it sees A devices, which doubles the time
* points. The bridges here only clock the logic, so the default 7 stays.
* Device bypass stays off, because it moves the ring by several hundred ppm.
set xtrtol=7
option klu
save {' '.join(LOOP_SAVED)}
stop when time > {release + 1e-9:.6e} when v(xtop.div_d) > {half:g} when v(xtop.ckp) < {half:g}
tran {LOOP_STEP_S:.3g} {give_up + TAIL_CYCLES * period:.6e} 0 {LOOP_STEP_S:.3g}
{now}
let divider_due = now
{record("divider_due")}
meas tran previous_edge when v(xtop.ckp)={half:g} rise=last
let span_from = previous_edge - {(RING_SPAN_PERIODS + 1.5) / (LOOP_RATIO * model_lib.REF_HZ):.4e}
let ring = v(xtop.ckv_p) - v(xtop.ckv_n)
let ring_span = 0
meas tran ring_span trig ring val=0 td=$&span_from rise=1 targ ring val=0 td=$&span_from rise={RING_SPAN_PERIODS + 1}
unlet ring
let divider_edge = previous_edge + {FIRST_CYCLE_PERIODS / RING_SPAN_PERIODS:.6f} * ring_span
meas tran release_pin when v(ref_in)={half:g} rise=last
let source_delay = release_pin - {release + REFERENCE_EDGE_S / 2:.6e}
let reference_start = divider_edge - ({flip:.6e}) - ({offset_s:.6e}) - source_delay - {REFERENCE_EDGE_S / 2:.3e}
{record("previous_edge")}
{record("ring_span")}
{record("divider_edge")}
{record("source_delay")}
{record("reference_start")}
if ring_span <= 0
  echo "ring_unmeasured = 1" >> values.txt
else
  if reference_start < now
    echo "reference_late = 1" >> values.txt
  else
    alter @vref_tail[pulse] = [ 0 {vdd:g} $&reference_start {REFERENCE_EDGE_S:.3g} {REFERENCE_EDGE_S:.3g} {width:.6e} {period:.6e} ]
    delete all
    stop when v(lock) > {half:g}
    stop when time > {give_up:.6e}
    resume
    {now}
    let flag = v(lock)[length(time) - 1]
    if flag > {half:g}
      let lock_seen = now
      {record("lock_seen")}
      let finish = now + {TAIL_CYCLES * period:.6e}
      delete all
      stop when time > $&finish
      resume
    end
  end
end
{now}
let run_end = now
{record("run_end")}
wrdata loop.txt {' '.join(LOOP_SAVED)}
.endc
"""


def read_values(path):
    """The name = number lines that the control script wrote; a missing file fails."""
    try:
        return ngspice_run.parse(Path(path).read_text())
    except OSError as error:
        raise ngspice_run.SimulationFailed(f"the loop run wrote no values: {error}") from None


def transistor_offsets(table, edges, vdd):
    """Pair offsets (s, ckp minus ckr) of the transistor run from the measured pair on.

    A reference edge too near the run's end to have its divider edge after
    it is left out."""
    dividers = loop_measure.crossings(table["time"], table["v(xtop.ckp)"], vdd / 2, rising=True)
    references = edges[MEASURED_EDGE:]
    references = references[references < table["time"][-1] - model_lib.REF_PERIOD / 4]
    return loop_measure.pair_offsets(references, dividers)


def loop_bench():
    here = ngspice_run.corner()
    vdd = here["vdd"]
    folder = Path(here["dir"])
    n = loop_ratio()
    target = n * model_lib.REF_HZ
    say(f"loop: corner {here['corner']}, N = {n}, target {target / 1e9:.3f} GHz")

    # blocks, preset code and gains
    blocks = model_lib.measure_loop_blocks(folder / "blocks", target)
    preset = blocks["preset"]
    tau = blocks["tau_s"]
    g = loop_gain(preset["gain_hz"], preset["hz"], tau)
    mant, exp = gains(g)
    settings = {"Ratio": n - 20, "TestMode": 1, "BandPreset": preset["band"], "FinePreset": preset["fine"],
                "IntPreset": preset["fine"], "AuxPreset": 8, "KpMant": mant, "KpExp": exp,
                "KiShift": LOOP_KI_SHIFT}
    offset = step_offset(blocks)
    lock = model_lib.lock_pair_s(blocks)
    say(f"loop: band {preset['band']}, fine {preset['fine']}, {preset['hz'] / 1e9:.5f} GHz alone, "
        f"K {preset['gain_hz'] / 1e6:.3f} MHz, tau {tau * 1e12:.2f} ps, G {g:.4f}, KP {mant}/2^{exp}, "
        f"lock point {blocks['lock_offset_s'] / tau:.3f} tau from the flip, first pair {offset / tau:.3f} tau")
    library = build_logic(folder / "cosim", settings)
    load = serializer_load(folder)
    say(f"loop: serializer clock pins {load * 1e15:.1f} fF")

    # run the whole loop
    values_path = folder / "values.txt"
    if values_path.exists():
        values_path.unlink()
    say(f"loop: whole deck from standby, reset held for {LEAD_IN_CYCLES} cycles, then a {STEP_LSB} LSB step "
        "with the dither on")
    before = model_lib.children_cpu_s()
    ngspice_run.run("loop", loop_deck(library, load, blocks["flip_s"], offset), folder=folder, timeout=3 * 3600)
    transient_min = (model_lib.children_cpu_s() - before) / 60
    values = read_values(values_path)
    if values.get("ring_unmeasured"):
        raise ModelError("the ring's period before the step was not measured, so the step was not placed")
    if values.get("reference_late"):
        raise ModelError("the divider edge before the measured one came too late to place the reference")
    for name in ("divider_due", "previous_edge", "ring_span", "divider_edge", "reference_start", "run_end"):
        if name not in values:
            raise ModelError(f"the loop run did not reach its {name.replace('_', ' ')}")
    if not values["divider_due"] < edge_time(MEASURED_EDGE) + model_lib.REF_PERIOD:
        raise ModelError(f"no divider edge came due near the measured reference edge "
                         f"(the first stop came at {values['divider_due'] * 1e6:.3f} us)")
    ring_period = values["ring_span"] / RING_SPAN_PERIODS
    if not abs(ring_period * target - 1) < 0.2:
        raise ModelError(f"the ring ran at {1 / ring_period / 1e9:.4f} GHz before the step, not near the target")
    table = loop_measure.read_table(folder / "loop.txt", LOOP_SAVED)

    # phase error in time, as the TDC's pins see it
    time = table["time"]
    edges, flag, error = loop_measure.lock_record(table, vdd, "v(xtop.ckr)", "v(lock)",
                                                  [f"v({bit})" for bit in ERROR_BITS])
    if len(edges) <= MEASURED_EDGE + SETTLED_CYCLES:
        raise ModelError(f"the run holds {len(edges)} reference edges, too few to pass the measured one")
    transistor = transistor_offsets(table, edges, vdd)
    first = transistor[0] + blocks["refbuf_delay_s"] - blocks["flip_s"]
    say(f"loop: the first pair lies {first / tau:.3f} tau from the flip, {(first - offset) / tau:+.3f} tau "
        "from where it was placed")
    if abs(first - offset) > PLACED_WITHIN_LSB * tau:
        raise ModelError(f"the measured divider edge came {(first - offset) * 1e12:.1f} ps from its prediction, "
                         "so the step was not placed")
    divider = values["divider_edge"] + (first - offset)
    ring = loop_measure.frequency(time, table["v(xtop.ckv_p)"] - table["v(xtop.ckv_n)"],
                                  edge_time(RELEASE_EDGE) + RING_SETTLE_S, divider)
    transistor_e = error[MEASURED_EDGE + 1:]
    say("loop: e by reference cycle from the step: " + " ".join(str(value) for value in transistor_e))
    say("loop: phase error by reference cycle, LSB: " + " ".join(f"{(value - lock) / tau:.2f}" for value in transistor))
    # The lock detector reads e in half LSBs.
    locked = loop_measure.locked(flag, error // 2, limit=LOCK_LIMIT)
    rise = loop_measure.last_rise(flag)
    power = loop_measure.mean_power_mw(time, np.full_like(time, vdd), table["i(vdd)"], POWER_WINDOW_S)

    # the model from the same codes, gains and first pair
    say(f"loop: model from the first pair at {transistor[0] * 1e12:.2f} ps, map scaled to the deck's ring")
    fit = folder / "model" / "vettra_fit.sv"
    fit.parent.mkdir(parents=True, exist_ok=True)
    fit.write_text(model_lib.fit_source(blocks))
    presets = {key: value for key, value in settings.items() if key not in ("IntPreset", "TestMode")}
    record = model_lib.step_record(blocks, folder / "model", fit, presets, ring, transistor[0],
                                   cycles=MODEL_STEP_CYCLES)
    model = model_lib.record_offsets(record, model_lib.MEASURED_EDGE - 1)
    model_e = record.rows["e"][model_lib.MEASURED_EDGE:]
    say("loop: model e by reference cycle from the step: " + " ".join(str(value) for value in model_e))
    say("loop: model phase error by reference cycle, LSB: "
        + " ".join(f"{(value - lock) / tau:.2f}" for value in model))
    error_pct = loop_measure.phase_error_pct(transistor, model, lock, transistor[0] - lock, SETTLE_LSB * tau,
                                             SETTLED_CYCLES)
    model_rise = loop_measure.last_rise(record.rows["lock"])

    print(f"locked = {locked}")
    print(f"power_mw = {power:.4f}")
    print(f"model_error_pct = {error_pct:.2f}")
    print(f"step_lsb = {(transistor[0] - lock) / tau:.3f}")
    print(f"first_e = {transistor_e[0]}")
    print(f"model_first_e = {model_e[0]}")
    print(f"first_error_lsb = {first / tau:.3f}")
    print(f"placement_ps = {(first - offset) * 1e12:.3f}")
    if rise is not None:
        print(f"lock_flag_us = {(edges[rise] - edges[MEASURED_EDGE]) * 1e6:.4f}")
    if model_rise is not None:
        rows = record.rows["time"]
        print(f"model_lock_flag_us = {(rows[model_rise] - rows[model_lib.MEASURED_EDGE - 1]) * 1e6:.4f}")
    print(f"ring_deck_ghz = {ring / 1e9:.6f}")
    print(f"ring_block_ghz = {preset['hz'] / 1e9:.6f}")
    print(f"ring_deck_ppm = {(ring / preset['hz'] - 1) * 1e6:.1f}")
    print(f"preset_band = {preset['band']}")
    print(f"preset_fine = {preset['fine']}")
    print(f"fine_gain_mhz = {preset['gain_hz'] / 1e6:.4f}")
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"lock_offset_lsb = {blocks['lock_offset_s'] / tau:.3f}")
    print(f"loop_gain_g = {g:.4f}")
    print(f"kp_mant = {mant}")
    print(f"kp_exp = {exp}")
    print(f"kp = {mant * 2.0 ** -exp:.5f}")
    print(f"serializer_pins_ff = {load * 1e15:.2f}")
    print(f"transient_cpu_min = {transient_min:.2f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 0


def main(argv):
    modes = {"model": model_bench, "loop": loop_bench}
    if len(argv) != 2 or argv[1] not in modes:
        say(f"usage: {argv[0]} model|loop")
        return 2
    try:
        return modes[argv[1]]()
    except (ModelError, ngspice_run.SimulationFailed, loop_measure.MeasurementError, OSError) as error:
        say(f"{argv[1]}: {error}")
        print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
