#!/usr/bin/env python3
# Vettra logic bench
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import plants  # noqa: E402
from plants import model_lib  # noqa: E402

PLANTS = ROOT / "tests/cases/logic_plants.json"
BENCH = HERE / "vettra_logic_bench.sv"
PLANT_FILES = ["vettra_model_reference.sv", "vettra_model_dco.sv", "vettra_model_prescaler.sv", "vettra_model_tdc.sv"]
REF_HZ = model_lib.REF_HZ
TRIM_STARTS = 6

# jitter of the noisy runs, in TDC stages: white on the reference edges, and
# the DCO's accumulated over one reference period
REFERENCE_JITTER_TAU = 0.15
DCO_JITTER_TAU = 0.1
RERUN_JITTER_TAU = 5.0

VERDICT = re.compile(r"^(PASS|FAIL) (\S+): (.+)$")
NOTE = re.compile(r"^NOTE (\S+): (.+)$")


class BenchError(RuntimeError):
    pass


def say(message):
    print(message, file=sys.stderr, flush=True)


@dataclass
class Run:
    name: str
    plant: str
    n: int = 22
    test_mode: int = 0
    presets: dict = field(default_factory=dict)
    plusargs: dict = field(default_factory=dict)

    def program(self):
        parts = [self.plant, f"n{self.n}"] + [f"{key}{value}" for key, value in sorted(self.presets.items())]
        return "_".join(parts) + ("_test" if self.test_mode else "")


def parse_output(text, name):
    """The verdict of one run's output: (passed, figures), and its notes.

    Every line must be a verdict or a note, and exactly one verdict must
    name the run's case."""
    verdicts, notes = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        found = VERDICT.match(line)
        if found:
            verdicts.append(found.groups())
            continue
        found = NOTE.match(line)
        if found:
            notes.append(found.group(2))
            continue
        raise BenchError(f"{name}: unparsed line {line[:120]!r}")
    if len(verdicts) != 1:
        raise BenchError(f"{name}: {len(verdicts)} verdict lines, 1 expected")
    verdict, case, figures = verdicts[0]
    if case != name:
        raise BenchError(f"{name}: the verdict names case {case}")
    return verdict == "PASS", figures, notes


def count_failures(results):
    """Failed cases among (name, passed) pairs; a repeated name is an error."""
    names = [name for name, _ in results]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise BenchError("cases run twice: " + ", ".join(repeated))
    return sum(1 for _, passed in results if not passed)


def noise(plant, n, seed):
    """Plusargs of the noisy runs, scaled to the plant's TDC stage. The DCO's
    jitter adds up over the N periods of one reference cycle."""
    tau = plants.tau_s(plant)
    return {"ref_jitter_s": f"{REFERENCE_JITTER_TAU * tau:.4e}", "ref_jitter_seed": seed,
            "dco_period_jitter_s": f"{DCO_JITTER_TAU * tau / math.sqrt(n):.4e}", "dco_jitter_seed": seed + 100}


def nearest_code(blocks, target_hz):
    """The band and fine code nearest the target, at aux 8."""
    table = model_lib.band_table(blocks)
    codes = [(band, fine) for band in table for fine in range(128)]
    return min(codes, key=lambda code: abs(plants.code_hz(blocks, *code) - target_hz))


def plan(plant_set):
    """Every run of the bench, in order."""
    blocks = {name: plants.blocks(plant) for name, plant in plant_set.items()}
    runs = []

    # lock from reset at each corner's map and ratio, and G across its range
    for plant in ("ss_g012", "tt_g038", "ff_g093"):
        for n in (20, 21, 22):
            runs.append(Run(f"lock_{plant}_n{n}", plant, n, plusargs={"seed": n}))
    for plant, n in (("ss_g010", 20), ("ff_g100", 21), ("ff_g150", 22)):
        runs.append(Run(f"lock_{plant}_n{n}", plant, n, plusargs={"seed": n}))
    runs.append(Run("lock_tt_g038_noise", "tt_g038", 22, plusargs=noise(plant_set["tt_g038"], 22, 7)))
    runs.append(Run("g_low", "ss_g004", 22))
    runs.append(Run("g_high", "ff_g200", 22))

    # standby and ratio change in each state
    for kind in ("standby", "ratio"):
        for state, into in (("startup", 20), ("search", 150), ("acquire", 2), ("trim", 100), ("track", 50)):
            runs.append(Run(f"{kind}_{state}", "tt_g038", 22, plusargs={"into": into}))
    runs.append(Run("ratio_track_up", "tt_g038", 20, plusargs={"into": 50, "new_ratio": 2}))
    runs.append(Run("ratio_standby", "tt_g038", 22))
    runs.append(Run("standby_offsets", "tt_g038", 22))

    # calibration that can't succeed
    runs.append(Run("search_fast", "tt_g038", 20, plusargs={"map_scale": "1.3"}))
    runs.append(Run("search_slow", "tt_g038", 22, plusargs={"map_scale": "0.82"}))
    tau = plants.tau_s(plant_set["tt_g038"])
    runs.append(Run("reruns", "tt_g038", 22, plusargs={"ref_jitter_s": f"{RERUN_JITTER_TAU * tau:.4e}"}))
    runs.append(Run("trim_negative", "tt_g038", 22))
    gap = plants.gap_scale(blocks["tt_gap"], 22 * REF_HZ)
    runs.append(Run("gap", "tt_gap", 22, plusargs={"map_scale": f"{gap:.9f}"}))

    # loss of lock, Acquire's exit, drift in Track and a prescaler that misdivides
    runs.append(Run("loss", "tt_g038", 22))
    runs.append(Run("dither", "tt_g038", 22, plusargs=noise(plant_set["tt_g038"], 22, 11)))
    runs.append(Run("wake_drifted", "tt_g038", 22, plusargs={"factor": "0.85"}))
    runs.append(Run("wake_followed", "tt_g038", 22, plusargs={"factor": "0.94"}))
    runs.append(Run("drift", "ss_g012", 22, plusargs={"factor": "0.95", "into": 1000}))
    runs.append(Run("prescaler_low", "tt_low_top", 22))
    runs.append(Run("prescaler_misdivide_ff", "ff_low_top", 22))

    # aux at its rails, then loss of lock past the span of fine code and aux
    runs.append(Run("aux_high_track", "ss_g012", 22))
    runs.append(Run("aux_low_track", "ss_g012", 20))
    runs.append(Run("aux_high_wake", "tt_g038", 22))
    runs.append(Run("aux_low_wake", "tt_g038", 22))

    # trim accuracy over a band step of targets and several starting phases, with noise
    for plant in ("ss_g012", "tt_g038", "ff_g093"):
        step = plants.band_step(blocks[plant], 22 * REF_HZ)
        for start in range(TRIM_STARTS):
            settings = dict(noise(plant_set[plant], 22, start + 1), seed=start + 1,
                            map_scale=f"{step ** (start / TRIM_STARTS):.9f}")
            runs.append(Run(f"trim_g{plant[-3:]}_{start + 1}", plant, 22, plusargs=settings))

    # reset test, also in test mode started near lock
    runs.append(Run("reset", "tt_g038", 22))
    band, fine = nearest_code(blocks["tt_g038"], 22 * REF_HZ)
    runs.append(Run("reset_test_mode", "tt_g038", 22, test_mode=1,
                    presets={"BandPreset": band, "FinePreset": fine}))

    # reset in every state and amid standby, ratio change and trim
    for state, into in (("startup", 20), ("search", 150), ("acquire", 5), ("trim", 100), ("track", 50)):
        runs.append(Run(f"reset_{state}", "tt_g038", 22, plusargs={"into": into}))
    runs.append(Run("reset_standby", "tt_g038", 22))
    runs.append(Run("reset_cal_fail", "tt_g038", 20, plusargs={"map_scale": "1.3", "factor": "1.3"}))
    runs.append(Run("reset_ratio_standby", "tt_g038", 22, plusargs={"new_ratio": 0}))
    runs.append(Run("reset_wake_startup", "tt_g038", 22, plusargs={"into": 5}))
    runs.append(Run("reset_wake_acquire", "tt_g038", 22, plusargs={"into": 3}))
    runs.append(Run("reset_ratio_search", "tt_g038", 22, plusargs={"new_ratio": 0, "into": 100}))
    runs.append(Run("reset_trim_standby_ratio", "tt_g038", 22, plusargs={"new_ratio": 0, "into": 60}))
    return runs


def compile_bench(folder, fit, run):
    output = folder / f"{run.program()}.vvp"
    if output.is_file():
        return output
    command = ["iverilog", "-g2012", "-o", str(output), "-s", "vettra_logic_bench",
               f"-Pvettra_logic_bench.Ratio={run.n - 20}", f"-Pvettra_logic_bench.TestMode={run.test_mode}"]
    command += [f"-Pvettra_logic_bench.{key}={value}" for key, value in sorted(run.presets.items())]
    command += [str(fit)] + [str(ROOT / "model" / name) for name in PLANT_FILES] + [str(BENCH)]
    command += [str(path) for path in model_lib.logic_files()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog failed for {run.program()}:\n{done.stdout}{done.stderr}")
    return output


def execute(folder, plant_set, run):
    fit = folder / f"fit_{run.plant}.sv"
    if not fit.is_file():
        plants.write_fit(plant_set[run.plant], fit)
    program = compile_bench(folder, fit, run)
    command = ["vvp", "-n", str(program), f"+case={run.name}"]
    command += [f"+{key}={value}" for key, value in run.plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{run.name}: vvp exited {done.returncode}: {(done.stdout + done.stderr).strip()[-600:]}")
    if done.stderr.strip():
        raise BenchError(f"{run.name}: vvp wrote to stderr: {done.stderr.strip()[:600]}")
    return parse_output(done.stdout, run.name)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def bench(folder):
    plant_set = plants.load(PLANTS)
    for name, plant in plant_set.items():
        say(f"logic: plant {name}, G {plant['g']}, tau {plants.tau_s(plant) * 1e12:.2f} ps")
    runs = plan(plant_set)
    say(f"logic: {len(runs)} cases in {folder}")
    results = []
    for index, run in enumerate(runs, start=1):
        say(f"logic: [{index}/{len(runs)}] {run.name} on {run.plant}, N = {run.n}")
        passed, figures, notes = execute(folder, plant_set, run)
        for note in notes:
            say(f"logic:   {note}")
        print(f"{'PASS' if passed else 'FAIL'} {run.name}: {figures}", flush=True)
        results.append((run.name, passed))
    failures = count_failures(results)
    say(f"logic: {len(results)} cases, {failures} failed")
    print(f"cpu_min = {cpu_minutes():.2f}")
    print(f"failures = {failures}")
    return 0


def main():
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
            folder.mkdir(parents=True, exist_ok=True)
            return bench(folder)
        with tempfile.TemporaryDirectory(prefix="vettra_logic_") as scratch:
            return bench(Path(scratch))
    except (BenchError, plants.PlantError, model_lib.ModelError, OSError) as error:
        say(f"logic: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
