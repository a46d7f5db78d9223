#!/usr/bin/env python3
# Vettra model and loop benches
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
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
    # A run that never locked has no trim to read, so those figures stay unprinted and
    # their rows fail as not measured, while the lock figures above still print.
    spur_run = next(run for run in runs if run.get("spur"))
    if spur_run.get("failure"):
        say("model: the N = 22 run that holds the spur window and the trim readback did not lock, "
            "so trim_g, true_g, the linear loop and spur_dbc are not printed")
        return figures, failures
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
           ("linear_margin_deg", "{:.2f}"), ("spur_dbc", "{:.2f}"), ("blocks_cpu_min", "{:.2f}"),
           ("icarus_cpu_min", "{:.2f}"))


def model_bench():
    here = ngspice_run.corner()
    folder = Path(here["dir"])
    say(f"model: corner {here['corner']}; the model runs with noise off, TDC and fine-code quantization only")
    before = model_lib.children_cpu_s()
    blocks = model_lib.measure_blocks(folder / "blocks")
    blocks_min = (model_lib.children_cpu_s() - before) / 60
    readable = dict(blocks, map={",".join(map(str, code)): hz for code, hz in sorted(blocks["map"].items())})
    (folder / "blocks.json").write_text(json.dumps(readable, indent=1))
    before = model_lib.children_cpu_s()
    figures, failures = model_figures(blocks, folder)
    figures["blocks_cpu_min"] = blocks_min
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
STEP_BIN = 8
KPG_TARGET = 0.215
LOOP_KI_SHIFT = 5
LOAD_FLOPS = 16
LOAD_WIRE_F = 100e-15
LOOP_STEP_S = dco_lib.STEP_S
FIRST_EDGE_S = 5e-9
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
ERROR_BITS = [f"err{bit}" for bit in range(6, -1, -1)]
FINE_NODES = [f"xtop.fine{bit}" for bit in range(6, -1, -1)]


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


def bin_centre(edges, stage):
    """Middle of the TDC bin that reads `stage` stages, from one side's bin edges (stages 1 to 16)."""
    if not 1 <= stage < len(edges):
        raise ModelError(f"no measured bin {stage} between the TDC's {len(edges)} edges")
    return (edges[stage - 1] + edges[stage]) / 2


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


# The run's stop conditions read ckp, div_d and lock, so they must be among the saved vectors.
LOOP_SAVED = ["v(xtop.ckr)", "v(ref_in)", "v(xtop.ckp)", "v(xtop.div_d)", "v(xtop.ckd)", "v(xtop.ckv_p)",
              "v(xtop.ckv_n)", "v(lock)",
              *[f"v({bit})" for bit in ERROR_BITS], *[f"v({node})" for node in FINE_NODES], "v(xtop.dcc_en)",
              "v(xtop.nbias)", "v(xtop.pbias)", "v(xtop.xdco.gtail)", "v(xtop.xdco.gdac)", "i(vdd)", "v(vdd)"]


def loop_deck(library, load, flip, step_s):
    """The whole transistor deck and the control script that steers its run.

    The logic's outputs read 0 until its first evaluation, so the operating
    point is standby and the DCO wakes when the logic's reset state reaches
    it. Reset is held for LEAD_IN_CYCLES while the ring settles. The run then
    stops at the first divider edge that the TDC measures and places the
    next reference edge step_s after it, as the TDC counts from its flip.
    It stops again when the lock flag rises, and ends TAIL_CYCLES later, or
    LOCK_WITHIN_CYCLES after the measured edge when the flag never rises."""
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
delete all
stop when v(xtop.ckp) > {half:g}
resume
{now}
meas tran divider_edge when v(xtop.ckp)={half:g} rise=last
meas tran release_pin when v(ref_in)={half:g} rise=last
let source_delay = release_pin - {release + REFERENCE_EDGE_S / 2:.6e}
let reference_start = divider_edge - ({flip:.6e}) + {step_s:.6e} - source_delay - {REFERENCE_EDGE_S / 2:.3e}
let divider_seen = now
{record("divider_seen")}
{record("divider_edge")}
{record("source_delay")}
{record("reference_start")}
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
    step_s = bin_centre(blocks["lag_edges_s"], STEP_BIN)
    say(f"loop: band {preset['band']}, fine {preset['fine']}, {preset['hz'] / 1e9:.5f} GHz alone, "
        f"K {preset['gain_hz'] / 1e6:.3f} MHz, tau {tau * 1e12:.2f} ps, G {g:.4f}, KP {mant}/2^{exp}, "
        f"step {step_s / tau:.2f} LSB")
    library = build_logic(folder / "cosim", settings)
    load = serializer_load(folder)
    say(f"loop: serializer clock pins {load * 1e15:.1f} fF")

    # run the whole loop
    values_path = folder / "values.txt"
    if values_path.exists():
        values_path.unlink()
    say(f"loop: whole deck from standby, reset held for {LEAD_IN_CYCLES} cycles, then a {step_s / tau:.2f} LSB step")
    before = model_lib.children_cpu_s()
    ngspice_run.run("loop", loop_deck(library, load, blocks["flip_s"], step_s), folder=folder, timeout=3 * 3600)
    transient_min = (model_lib.children_cpu_s() - before) / 60
    values = read_values(values_path)
    if values.get("reference_late"):
        raise ModelError(f"the first divider edge came too late to place the reference {step_s / tau:.2f} LSB after it")
    for name in ("divider_due", "divider_seen", "divider_edge", "reference_start", "run_end"):
        if name not in values:
            raise ModelError(f"the loop run did not reach its {name.replace('_', ' ')}")
    if not values["divider_due"] < edge_time(MEASURED_EDGE) + model_lib.REF_PERIOD:
        raise ModelError(f"no divider edge came due near the measured reference edge "
                         f"(the first stop came at {values['divider_due'] * 1e6:.3f} us)")
    table = loop_measure.read_table(folder / "loop.txt", LOOP_SAVED)

    # first pair, as the TDC counts it from its flip
    time = table["time"]
    edges, flag, error = loop_measure.lock_record(table, vdd, "v(xtop.ckr)", "v(lock)",
                                                  [f"v({bit})" for bit in ERROR_BITS])
    if len(edges) <= MEASURED_EDGE + 1:
        raise ModelError(f"the run holds {len(edges)} reference edges, too few to pass the measured one")
    divider, reference = loop_measure.first_pair(time, table["v(xtop.ckp)"], table["v(ref_in)"],
                                                 values["divider_due"], vdd)
    first_lsb = (divider - reference - blocks["flip_s"]) / tau
    ring = loop_measure.frequency(time, table["v(xtop.ckv_p)"] - table["v(xtop.ckv_n)"],
                                  edge_time(RELEASE_EDGE) + RING_SETTLE_S, divider)
    transistor_e = error[MEASURED_EDGE + 1:]
    say("loop: e by reference cycle from the step: " + " ".join(str(value) for value in transistor_e))
    locked = loop_measure.locked(flag, error)
    rise = loop_measure.last_rise(flag)
    power = loop_measure.mean_power_mw(time, table["v(vdd)"], table["i(vdd)"], POWER_WINDOW_S)

    # the model from the same codes, gains and first pair
    say(f"loop: model from the first pair at {first_lsb:.3f} LSB, map scaled to the deck's ring")
    fit = folder / "model" / "vettra_fit.sv"
    fit.parent.mkdir(parents=True, exist_ok=True)
    fit.write_text(model_lib.fit_source(blocks))
    presets = {key: value for key, value in settings.items() if key not in ("IntPreset", "TestMode")}
    record = model_lib.step_record(blocks, folder / "model", fit, presets, ring, first_lsb, cycles=MODEL_STEP_CYCLES)
    model_e = record.rows["e"][model_lib.MEASURED_EDGE:]
    say("loop: model e by reference cycle from the step: " + " ".join(str(value) for value in model_e))
    error_pct = model_lib.model_error_pct(transistor_e, model_e, step_lsb=STEP_LSB)
    model_rise = loop_measure.last_rise(record.rows["lock"])

    print(f"locked = {locked}")
    print(f"power_mw = {power:.4f}")
    print(f"model_error_pct = {error_pct:.2f}")
    print(f"first_e = {transistor_e[0]}")
    print(f"model_first_e = {model_e[0]}")
    print(f"first_error_lsb = {first_lsb:.3f}")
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
