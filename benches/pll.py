#!/usr/bin/env python3
# Vettra model and loop benches
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_lib  # noqa: E402
import ngspice_run  # noqa: E402
from model_lib import LockFailure, ModelError, say  # noqa: E402

RATIOS = (20, 21, 22)
SEEDS = (1, 2, 3)
SCALE_POINTS = 4
WORKERS = 2
LOCK_CYCLES = 1200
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
                         "write0_cycle": EVENT_CYCLE, "write0_addr": CONTROL, "write0_data": 22 - 20})
    elif run["kind"] == "standby":
        wake = EVENT_CYCLE + STANDBY_CYCLES
        settings.update({"cycles": wake + WAKE_CYCLES,
                         "write0_cycle": EVENT_CYCLE, "write0_addr": CONTROL, "write0_data": STANDBY_BIT | 2,
                         "write1_cycle": wake, "write1_addr": CONTROL, "write1_data": 2})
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


def describe(run):
    return f"{run['kind']} N = {run['n']}, map x {run['scale']:.5f}, seed {run['seed']}"


def plan_runs(blocks):
    """Lock runs, then relock from N = 20 and wake-up from standby at two seeds each.

    The first N = 22 run at the unscaled map also holds the spur window and
    reads back the trimmed gains."""
    runs = lock_plan(blocks)
    for run in runs:
        run["spur"] = run["n"] == 22 and run["scale"] == 1.0 and run["seed"] == SEEDS[0]
    scales = sorted({run["scale"] for run in runs if run["n"] == 20})
    for seed in SEEDS[:2]:
        for scale in (scales[0], scales[len(scales) // 2]):
            runs.append({"kind": "relock", "n": 20, "scale": scale, "seed": seed})
        runs.append({"kind": "standby", "n": 22, "scale": 1.0, "seed": seed})
    return runs


def execute(runs, programs, folder):
    """Run every plan on WORKERS cores; each run gets its record."""
    folder = Path(folder) / "records"
    folder.mkdir(parents=True, exist_ok=True)

    def one(index):
        run = runs[index]
        return model_lib.run_model(programs[run["n"]], folder / f"{run['kind']}_{index:03d}.txt", plusargs(run))

    with ThreadPoolExecutor(WORKERS) as pool:
        for run, record in zip(runs, pool.map(one, range(len(runs)))):
            run["record"] = record


def judge(runs, blocks):
    """Figures and failure lines from the runs' records."""
    figures, failures, times, tracks = {}, [], {"lock": [], "relock": [], "standby": []}, []
    for run in runs:
        record = run["record"]
        final_ratio = 22 if run["kind"] == "relock" else run["n"]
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
    spur_run = next(run for run in runs if run.get("spur"))
    if spur_run.get("failure"):
        raise ModelError("the N = 22 run that holds the spur window and the trim readback did not lock")
    values = spur_run["record"].values
    for address in (GAIN_LOW, GAIN_HIGH, GAINS):
        if f"read_{address}" not in values:
            raise ModelError(f"register {address} was not read back")
    figures["trim_g"] = (int(values[f"read_{GAIN_HIGH}"]) * 256 + int(values[f"read_{GAIN_LOW}"])) / 2 ** GAIN_FRACTION_BITS
    gains = int(values[f"read_{GAINS}"])
    kp = (gains & 0x1F) * 2.0 ** -(gains >> 5)
    figures["true_g"] = values["fine_gain_hz"] * model_lib.REF_PERIOD / (22 * model_lib.REF_HZ * blocks["tau_s"])
    # The old code drives the divider's phase for half a cycle plus the lag and the prescaler's delay.
    old_share = 0.5 + (blocks["lag_s"] + blocks["prescaler_delay_s"]) / model_lib.REF_PERIOD
    bandwidth, margin = model_lib.linear_loop(figures["true_g"], kp, kp / 2 ** TRACK_KI_SHIFT, old_share)
    figures["linear_bandwidth_mhz"] = bandwidth / 1e6
    figures["linear_margin_deg"] = margin
    figures["spur_dbc"] = model_lib.spur_dbc(*spur_run["record"].phase)
    return figures, failures


def model_figures(blocks, folder, logic=None):
    """Fit the model to the blocks, run every case and return its figures and failures."""
    folder = Path(folder)
    fit = folder / "vettra_fit.sv"
    fit.write_text(model_lib.fit_source(blocks))
    programs = {n: model_lib.compile_model(folder / "build", fit, f"model_n{n}", {"Ratio": n - 20}, logic)
                for n in RATIOS}
    runs = plan_runs(blocks)
    say(f"model: {len(runs)} runs on {WORKERS} cores")
    execute(runs, programs, folder)
    return judge(runs, blocks)


FORMATS = (("lock_us", "{:.3f}"), ("relock_us", "{:.3f}"), ("standby_us", "{:.3f}"), ("track_cycles", "{:d}"),
           ("trim_g", "{:.4f}"), ("true_g", "{:.4f}"), ("linear_bandwidth_mhz", "{:.3f}"),
           ("linear_margin_deg", "{:.2f}"), ("spur_dbc", "{:.2f}"))


def model_bench():
    here = ngspice_run.corner()
    folder = Path(here["dir"])
    say(f"model: corner {here['corner']}; the model runs with noise off, TDC and fine-code quantization only")
    blocks = model_lib.measure_blocks(folder / "blocks")
    readable = dict(blocks, map={",".join(map(str, code)): hz for code, hz in sorted(blocks["map"].items())})
    (folder / "blocks.json").write_text(json.dumps(readable, indent=1))
    figures, failures = model_figures(blocks, folder)
    if failures:
        say(f"model: {len(failures)} runs failed; their figures print as {FAILED_US:g}")
    for name, form in FORMATS:
        if name in figures:
            print(f"{name} = " + form.format(figures[name]))
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 0


def loop_bench():
    # The loop bench compares the transistor loop with model_lib.phase_step on
    # the same start. It is built once the DCO with steering DACs and the
    # sequencer logic are both in place.
    say("loop: not built yet; it needs the DCO with steering DACs and the sequencer logic")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 1


def main(argv):
    modes = {"model": model_bench, "loop": loop_bench}
    if len(argv) != 2 or argv[1] not in modes:
        say(f"usage: {argv[0]} model|loop")
        return 2
    try:
        return modes[argv[1]]()
    except (ModelError, ngspice_run.SimulationFailed, OSError) as error:
        say(f"{argv[1]}: {error}")
        print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
