# Vettra loop with one transistor block at a time
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_lib  # noqa: E402
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402
from loop import gains  # noqa: E402

SWAPS = ("dco", "prescaler", "tdc")
RATIO = 22
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = RATIO * REF_HZ
RUN_S = 1.5e-6
PROBE_S = 72e-9
STEP_LSB = 8.5
KI_SHIFT = 5
TAIL_CYCLES = 20
PRESET_TRIES = 3

# stand-in DCO and TDC as set in their subcircuits
STAND_IN_BAND = 16
STAND_IN_FINE = 70
STAND_IN_HZ = 1.0972e9 + 0.5e6 * (STAND_IN_FINE - 64)
STAND_IN_GAIN_HZ = 0.5e6
STAND_IN_TAU = 25e-12


def swap_fixture(instance="xdco"):
    """Bias, DCO, code sources and the bench loads of loop_swap_dco.sp, for the code search."""
    return dco_lib.fixture(instance, next_stages="bench")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def build_logic(folder, band, fine, mant, exp):
    overrides = [f"-GRatio={RATIO - 20}", f"-GBandPreset={band}", f"-GFinePreset={fine}",
                 f"-GIntPreset={fine}", f"-GKpMant={mant}", f"-GKpExp={exp}", f"-GKiShift={KI_SHIFT}"]
    subprocess.run(["bash", str(ROOT / "scripts/build_cosim.sh"), str(folder / "cosim"), *overrides],
                   check=True, stdout=sys.stderr)


def run_deck(swap, folder, label, shift, stop, tmax, extra=""):
    """Write the run folder's setup file and run the swap's deck there; returns the log's values and cycles."""
    here = ngspice_run.corner()

    # The bench's netlist already carries the kit flip-flops that vettra_tdc uses.
    (folder / "swap_setup.spice").write_text(
        f".include {here['header']}\n.include {here['netlist']}\n"
        f".param shift={shift:.6e}\n.csparam stop={stop:.6e}\n.csparam tmax={tmax:.3e}\n"
        f".csparam half={here['vdd'] / 2:.4f}\n{extra}")
    shutil.copy(HERE / "prescaler_states.txt", folder)
    log = folder / f"{label}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(HERE / f"loop_swap_{swap}.sp")], cwd=folder,
                              stdout=out, stderr=subprocess.STDOUT, timeout=3 * 3600)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if ngspice_run.FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise ngspice_run.SimulationFailed(f"{log}: exit {done.returncode}; " + "; ".join(bad[:3]))
    cycles = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "cycle":
            cycles.append((round(float(words[3])), float(words[5]) > here["vdd"] / 2, round(float(words[7]))))
    values = ngspice_run.parse(text)
    if "first_error_ps" not in values:
        raise ngspice_run.SimulationFailed(f"{log}: no first divider edge")
    return values, cycles


def dco_presets(folder):
    """Band, fine, gain and ring state of the transistor DCO nearest the target, with the swap deck's loads."""
    # The library's searches build their decks on the shared fixture with this deck's bench loads.
    band, fine, frequency = dco_lib.nearest_code(TARGET_HZ, folder=folder, next_stages="bench")
    lower, upper = max(fine - 8, 0), min(fine + 8, dco_lib.FINES - 1)
    span, _ = dco_lib.frequencies([(band, lower), (band, upper)], name="dco_gain", folder=folder,
                                  next_stages="bench")
    gain_hz = (span[(band, upper)] - span[(band, lower)]) / (upper - lower)
    if not gain_hz > 0:
        raise ngspice_run.SimulationFailed(f"fine gain {gain_hz:.4g} Hz per LSB is not positive")
    state, _ = dco_lib.ring_state(band, fine, folder=folder, next_stages="bench")
    return band, fine, frequency, gain_hz, state


def run_swap(swap, folder, figures):
    started = cpu_seconds()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # presets and gains
    band, fine, frequency, gain_hz, tau, extra, tmax = (
        STAND_IN_BAND, STAND_IN_FINE, STAND_IN_HZ, STAND_IN_GAIN_HZ, STAND_IN_TAU, "", 20e-12)
    if swap == "dco":
        band, fine, frequency, gain_hz, state = dco_presets(folder / "dco")
        extra = ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in state.items()) + "\n"
        tmax = 10e-12
        figures["dco_band"] = band
        figures["dco_search_fine"] = fine
        figures["dco_search_ghz"] = frequency / 1e9
        figures["dco_fine_gain_mhz"] = gain_hz / 1e6
    elif swap == "prescaler":
        tmax = 10e-12
    elif swap == "tdc":
        tau = tdc_lib.tau(folder=folder / "tdc")
        figures["tdc_tau_ps"] = tau * 1e12

    # First divider edge with the reference on its grid. The short search
    # runs miss the deck's own DCO frequency by up to about 1 %, so the DCO
    # swap moves its fine preset by the frequency that the probe measures.
    for attempt in range(PRESET_TRIES):
        g = gain_hz * REF_PERIOD / (frequency * tau)
        mant, exp = gains(g)
        ngspice_run.say(f"run_swaps {swap}: band {band}, fine {fine}, {frequency / 1e9:.4f} GHz, "
                        f"K {gain_hz / 1e6:.3f} MHz, tau {tau * 1e12:.1f} ps, G {g:.3f}, KP = {mant}/2^{exp}")
        build_logic(folder, band, fine, mant, exp)
        values, _ = run_deck(swap, folder, f"probe{attempt}", 0.0, PROBE_S, tmax, extra)
        if "preset_hz" not in values:
            raise ngspice_run.SimulationFailed(f"{swap}: no DCO frequency in the probe")
        frequency = values["preset_hz"]
        ngspice_run.say(f"run_swaps {swap}: {frequency / 1e9:.5f} GHz at fine {fine} in the probe")
        move = round((TARGET_HZ - frequency) / gain_hz)
        if swap != "dco" or move == 0 or attempt == PRESET_TRIES - 1:
            break
        fine = min(max(fine + move, 0), dco_lib.FINES - 1)
        frequency += move * gain_hz
    figures[f"{swap}_preset_fine"] = fine
    figures[f"{swap}_preset_ghz"] = frequency / 1e9
    figures[f"{swap}_loop_gain_g"] = g
    figures[f"{swap}_kp_mant"] = mant
    figures[f"{swap}_kp_exp"] = exp
    shift = values["first_error_ps"] * 1e-12 - STEP_LSB * tau
    ngspice_run.say(f"run_swaps {swap}: first divider edge {values['first_error_ps']:.1f} ps after its reference "
                    f"edge; later reference edges move by {shift * 1e9:.4f} ns")

    # whole loop
    ngspice_run.say(f"run_swaps {swap}: running {RUN_S * 1e6:.1f} us")
    before = cpu_seconds()
    values, cycles = run_deck(swap, folder, "loop", shift, RUN_S, tmax, extra)
    run_cpu = cpu_seconds() - before
    if len(cycles) < TAIL_CYCLES + 1:
        raise ngspice_run.SimulationFailed(f"{swap}: {len(cycles)} reference cycles measured")
    errors = [error for error, _, _ in cycles]
    flags = [flag for _, flag, _ in cycles]
    ngspice_run.say(f"run_swaps {swap}: e by cycle " + " ".join(str(error) for error in errors))
    ngspice_run.say(f"run_swaps {swap}: fine by cycle " + " ".join(str(code) for _, _, code in cycles))

    # lock flag, its last rise and the tail
    rises = [index for index in range(len(flags)) if flags[index] and (index == 0 or not flags[index - 1])]
    figures[f"{swap}_lock_rises"] = len(rises)
    figures[f"{swap}_lock_held"] = int(bool(rises) and flags[-1])
    if rises and flags[-1]:
        figures[f"{swap}_lock_cycles"] = rises[-1] + 1
    figures[f"{swap}_first_error_lsb"] = values["first_error_ps"] * 1e-12 / tau
    figures[f"{swap}_e_first"] = errors[0]
    figures[f"{swap}_tail_max_abs_e"] = max(abs(error) for error in errors[-TAIL_CYCLES:])
    figures[f"{swap}_fine_last"] = cycles[-1][2]
    figures[f"{swap}_run_cpu_s"] = run_cpu
    figures[f"{swap}_cpu_s"] = cpu_seconds() - started


def main():
    here = ngspice_run.corner()
    chosen = [name for name in os.environ.get("VETTRA_SWAPS", ",".join(SWAPS)).split(",") if name]
    unknown = [name for name in chosen if name not in SWAPS]
    if unknown:
        raise SystemExit(f"run_swaps: unknown swap {', '.join(unknown)}; choose from {', '.join(SWAPS)}")
    ngspice_run.say(f"run_swaps: corner {here['corner']}, N = {RATIO}, swaps {', '.join(chosen)}")

    # Run every swap even when one fails, then fail the bench.
    figures = {}
    failed = []
    for swap in chosen:
        try:
            run_swap(swap, Path(here["dir"]) / swap, figures)
        except (ngspice_run.SimulationFailed, subprocess.CalledProcessError, RuntimeError) as error:
            ngspice_run.say(f"run_swaps {swap}: {error}")
            failed.append(swap)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if failed:
        ngspice_run.say(f"run_swaps: failed {', '.join(failed)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
