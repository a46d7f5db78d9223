# Vettra loop bench
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import loop_measure as measure  # noqa: E402
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
REF_HZ = 50e6
REF_PERIOD = 1 / REF_HZ
RATIOS = (20, 21, 22)
STEP_LSB = 8
RUN_S = 1.5e-6
POWER_WINDOW_S = 0.5e-6
KPG_TARGET = 0.215
KI_SHIFT = 5
LOAD_FLOPS = 16
ERROR_BITS = [f"err{bit}" for bit in range(6, -1, -1)]

# Reference edges: rst_n rises at 2 ns, the logic releases the divider on the
# third rising reference edge, and the fourth edge is the first one measured.
FIRST_EDGE_S = 5e-9
EDGE_S = 200e-12
RELEASE_EDGE = 3
MEASURED_EDGE = 4


def ratio():
    text = os.environ.get("VETTRA_N", "22")
    if not text.isdigit() or int(text) not in RATIOS:
        raise SystemExit(f"loop: N = {text} is not one of {RATIOS}")
    return int(text)


def gains(g):
    """M and E of KP = M 2^-E nearest KPG_TARGET / G, with M 16..31 and E 1..7."""
    wanted = KPG_TARGET / g
    choices = [(abs(m * 2.0 ** -e - wanted), m, e) for m in range(16, 32) for e in range(1, 8)]
    _, mant, exp = min(choices)
    return mant, exp


def build_logic(folder, settings):
    overrides = [f"-G{name}={value}" for name, value in settings.items()]
    ngspice_run.say(f"loop: building the logic with {' '.join(overrides)}")
    subprocess.run(["bash", str(ROOT / "scripts/build_cosim.sh"), str(folder), *overrides], check=True,
                   stdout=sys.stderr)
    library = folder / "vettra_cosim.so"
    if not library.is_file():
        raise ngspice_run.SimulationFailed(f"no library at {library}")
    return library


def reference_pwl(vdd, shift, stop):
    """Reference pulses with 200 ps edges; edges from the measured one on move by shift."""
    points = [(0.0, 0.0)]
    edge = 0
    while True:
        rise = FIRST_EDGE_S + edge * REF_PERIOD + (shift if edge + 1 >= MEASURED_EDGE else 0.0)
        if rise > stop:
            break
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
        edge += 1
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def top_node(node):
    """The DCO's outputs are top-level nets of vettra_top; its inner nodes keep their path."""
    instance, _, name = node.rpartition(".")
    return name if name in ("ckv_p", "ckv_n") else node


def deck(library, vdd, state, shift, stop, saved, table):
    flops = "\n".join(f"Xload{index} ck_tx serial_d 0 0 vload vload q{index} sky130_fd_sc_hd__dfxtp_1"
                      for index in range(LOAD_FLOPS))
    ic = " ".join(f"v(xtop.{top_node(node)})={value:.4f}" for node, value in state.items())
    return f"""
.include {ROOT}/spice/vettra_top.spice

* logic and its bridges
.model vettra_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
.model vettra_cosim d_cosim(simulation="{library}" delay=0.5n)
.model vettra_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=100p t_fall=100p)

* supplies
Vdd vdd 0 {{vdd}}
Vload vload 0 {{vdd}}
Vserial serial_d 0 0

* reference through 50 ohm, reset released before the first edge
Vref ref_src 0 {reference_pwl(vdd, shift, stop)}
Rref ref_src ref_in 50
Vrst rst_n 0 pwl(0 0 2n 0 2.2n {{vdd}})

Xtop vdd 0 ref_in rst_n ck_tx lock {' '.join(ERROR_BITS)} vettra_top

* serializer load
{flops}
Cwire_ck_tx ck_tx 0 100f

.ic {ic}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran 18p {stop:.4g} 0 18p
wrdata {table} {' '.join(saved)}
.endc
"""


def first_pair(table, vdd):
    """Times of the measured reference edge and of the first divider edge, at vdd/2."""
    time = table["time"]
    reference = measure.crossings(time, table["v(xtop.ckr)"], vdd / 2)
    divider = measure.crossings(time, table["v(xtop.ckd)"], vdd / 2)
    if len(reference) < MEASURED_EDGE or len(divider) < 1:
        raise measure.MeasurementError(
            f"{len(reference)} reference edges and {len(divider)} divider edges, too few for the first pair")
    return reference[MEASURED_EDGE - 1], divider[0]


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    here = ngspice_run.corner()
    vdd = here["vdd"]
    folder = Path(here["dir"])
    n = ratio()
    target = n * REF_HZ
    ngspice_run.say(f"loop: corner {here['corner']}, N = {n}, target {target / 1e9:.3f} GHz")

    # find the preset code and the fine gain
    band, fine, frequency = dco_lib.nearest_code(target, folder=folder / "dco")
    lower, upper = max(fine - 8, 0), min(fine + 8, dco_lib.FINES - 1)
    span, _ = dco_lib.frequencies([(band, lower), (band, upper)], name="dco_gain", folder=folder / "dco")
    gain_hz = (span[(band, upper)] - span[(band, lower)]) / (upper - lower)
    if not gain_hz > 0:
        raise ngspice_run.SimulationFailed(f"fine gain {gain_hz:.4g} Hz per LSB is not positive")
    state, _ = dco_lib.ring_state(band, fine, folder=folder / "dco")
    ngspice_run.say(f"loop: band {band}, fine {fine}, {frequency / 1e9:.4f} GHz, K {gain_hz / 1e6:.3f} MHz")

    # measure tau and set the gains
    tau = tdc_lib.tau(folder=folder / "tdc")
    g = gain_hz * REF_PERIOD / (frequency * tau)
    mant, exp = gains(g)
    ngspice_run.say(f"loop: tau {tau * 1e12:.1f} ps, G {g:.3f}, KP = {mant}/2^{exp}")

    library = build_logic(folder / "cosim", {
        "Ratio": n - 20, "BandPreset": band, "FinePreset": fine, "IntPreset": fine,
        "KpMant": mant, "KpExp": exp, "KiShift": KI_SHIFT})

    # find the first divider edge with the reference on its grid
    probe_stop = FIRST_EDGE_S + (MEASURED_EDGE - 1) * REF_PERIOD + 6e-9
    saved = ["v(xtop.ckr)", "v(xtop.ckd)"]
    ngspice_run.run("loop_first_edge", deck(library, vdd, state, 0.0, probe_stop, saved, "first_edge.txt"),
                    standard_cells=True, folder=folder)
    table = measure.read_table(folder / "first_edge.txt", saved)
    reference, divider = first_pair(table, vdd)
    shift = divider - STEP_LSB * tau - reference
    ngspice_run.say(f"loop: first divider edge {(divider - reference) * 1e9:.3f} ns after its reference edge; "
                    f"later reference edges move by {shift * 1e9:.3f} ns")

    # run the whole loop
    saved = ["v(xtop.ckr)", "v(xtop.ckd)", "v(lock)", *[f"v({bit})" for bit in ERROR_BITS],
             *[f"v(xtop.fine{bit})" for bit in range(7)], "i(vdd)", "v(vdd)"]
    ngspice_run.say(f"loop: running {RUN_S * 1e6:.1f} us on transistors")
    ngspice_run.run("loop", deck(library, vdd, state, shift, RUN_S, saved, "loop.txt"),
                    standard_cells=True, folder=folder, timeout=3 * 3600)
    table = measure.read_table(folder / "loop.txt", saved)

    reference, divider = first_pair(table, vdd)
    first_lsb = (divider - reference) / tau
    edges, flag, error = measure.lock_record(table, vdd, "v(xtop.ckr)", "v(lock)", [f"v({bit})" for bit in ERROR_BITS])
    locked = measure.locked(flag, error)
    rises = np.nonzero(np.diff(flag) == 1)[0]
    lock_us = edges[rises[-1] + 1] * 1e6 if len(rises) else float("nan")
    power = measure.mean_power_mw(table["time"], table["v(vdd)"], table["i(vdd)"], POWER_WINDOW_S)
    ngspice_run.say("loop: e by reference cycle: " + " ".join(str(value) for value in error))
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (spent.ru_utime + spent.ru_stime - started.ru_utime - started.ru_stime) / 60

    print(f"locked = {locked}")
    print(f"power_mw = {power:.4f}")
    print(f"first_error_lsb = {first_lsb:.3f}")
    print(f"first_e = {error[MEASURED_EDGE]}")
    if np.isfinite(lock_us):
        print(f"lock_flag_us = {lock_us:.4f}")
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"fine_gain_mhz = {gain_hz / 1e6:.4f}")
    print(f"loop_gain_g = {g:.4f}")
    print(f"cpu_min = {cpu_min:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice_run.SimulationFailed, measure.MeasurementError, subprocess.CalledProcessError,
            RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
